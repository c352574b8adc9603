Bit-by-bit model
================

The model (``model/``) stands for the lane from the driver's tail currents to the far end and to both comparators.
It takes one corner's figures (``model.params.Params``) from the block decks of the run that uses it and adds nothing measured elsewhere.
The logic is trained on it in Icarus through ``model.plant.Plant``, and the eyes and the BER estimate come from ``model.eye``.

Line and driver
---------------

The line is the six-conductor RLGC solution of ``hoaser.channel`` (the same values and fitted skin and dielectric branches as the ladder), with 200 fF on each of its twelve ends.
The near ends see 50 ohm to AC ground (the driver's rppd loads on the lane, the aggressors' source resistors), and each far-end pair is the ``rx_term`` of the ladder decks, 50 ohm a side to a centre tap on 10 pF.
The lane's pad, its far end and the crosstalk of both aggressor pairs into them are solved on a 25 MHz grid to 60 GHz for a differential current into the near end, and scaled so that the pad settles at 1.

The driver's current ramps linearly, and the width of the ramp is bisected until the modelled pad's 20 to 80% time equals the characterised ``rise_ps``.
An edge that the pad's own load already makes slower, or that no ramp up to ``rise_ps / 0.6`` reaches, is an error.
Step responses are kept 8 ns after each edge, because the skin loss holds the pad 1.5% over its settled value 4 ns after an edge and 0.2% after 8 ns.

Bits
----

Each bit n of the stream has the pad level

    a[n] = A (x[n] - r x[n-1]),  x = +1 or -1, A = swing_mvppd / 2, r = tap_step_ratio times the tap code,

and zero while the driver idles.
The edge into bit n is a step of a[n] - a[n-1] at n UI, moved by -d/4 into an even bit and +d/4 into an odd one, where d is even minus odd: ``duty_raw_ps`` plus ``duty_bit_ps`` of every bit that the duty code sets.
Serial bit 0 of every word is even.
Every lane edge carries random jitter of 0.5 ps rms (seeded) and 5 ps peak of sinusoidal jitter at 97.3 MHz, a frequency that is no harmonic of the bit or word rate.
The two aggressor pairs run PRBS31 from their own seeds (0x1234567 and 0x2ABCDEF), with the lane's swing and edge and skews of 37 and 71 ps against the lane's bit edges.

Eyes and BER estimate
---------------------

The far-end eye (``eye.far_end``) is taken over eight PRBS7 periods after a 96-bit warm-up, on a 1 ps grid.
Its height is the lowest one less the highest zero at the best phase, and its width is one UI less the spread of the zero crossings, both found as the lane bench finds them (``hoaser.measure``).
The pad eye (``eye.pad``) is the same opening at the pad at ``sample_phase_ui`` from the bit centre, where comp1 samples.
A bit centre lies half a UI after the 50% crossing of its edge's step response at that end.

The BER estimate (``eye.ber_log10``) is the mean over the 1016 compared bits of the Gaussian tail beyond each bit's margin at the far end's best phase, with the deterministic jitter as two Diracs at its peaks and the random jitter through each bit's own slope.
It assumes 1.0 mV rms of random noise at the far end, 0.5 ps rms of random jitter and 5 ps peak of deterministic jitter, and the bench prints all three with the estimate.

Plant
-----

``Plant(params, seed).strobe(time_s, codes, word)`` returns comp0 and comp1 (0 or 1) for the word that carried strobe_en, sent from ``time_s``.
The words and codes between two strobes are taken to be those of the later strobe.
The plant keeps 96 bits of history.
Where strobes skip words, a repeated word stands in for the skipped ones, and random bits for any other pattern.

======== =========================================================================================================
item     model
======== =========================================================================================================
detector two equal poles of ``det_tau_ns / 2`` each toward the pad mean of the word, plus ``det_mv_per_ps`` times
         even minus odd on an alternating pattern, scaled by the swing of each bit boundary with the tap set,
         plus ``pad_offset_mv``; ``det_ripple_mv`` at 5 GHz with a seeded phase
comp0    decides high when the detector plus ``comp0_offset_mv`` lies above its trim code's trip point
comp1    decides high when the pad at serial bit 20 of the word, ``sample_phase_ui`` from its centre, with
         crosstalk and jitter, plus ``comp1_offset_mv``, lies above the trip point of its trim code plus the
         threshold code times ``thr_step_mv``
idle     both pads at vdd with no differential; the detector decays toward zero
noise    0.8 mV rms on every decision of either comparator, seeded
======== =========================================================================================================

A trim code's trip point is the sum of ``trim_bit_mv`` over the bits that it sets, bit 5 standing for -32.
The input noise is a model assumption, because the transistor benches are noiseless, and it is about a third of a trim step, enough for single decisions near the trip point to dither, so that the logic's 16-strobe majority matters.
The checker seeds from comp1's own samples, so the sampled bit only has to be fixed.

Model bench
-----------

The model bench (``python3 -m model.bench``) runs at every corner in its own folder.
It characterises the driver, the duty DAC, the detector and the comparators through ``hoaser.characterise`` at a 45/55 clock, takes the threshold steps and comp1's sampling phase from ``hoaser.monitor``, and runs the duty decks again with the clock of the other sign.
The logic is brought up on the plant at both clock signs from reset, with the tap code that cancels the channel's first post-cursor, and the scan follows the bring-up at the 45/55 clock with 127 PRBS7 samples a threshold code.

==================== ==========================================================================================
figure               meaning
==================== ==========================================================================================
bringup_us           reset release to done, the later of the two clock signs; 1000 when either fails, with its
                     cause on a line of its own
bathtub_error_pct    the zero-error threshold span (codes of the unbroken run around the middle, times
                     ``thr_step_mv``) against the model's pad eye at ``sample_phase_ui``, in percent either way;
                     100 when no scan ran or no threshold was free of errors
ber_log10            BER estimate at the far end, with ``ber_noise_mv``, ``ber_rj_ps`` and ``ber_dj_ps``
far_eye_height_mv    the model's far-end eye at the trained codes, and ``far_eye_width_ui``
==================== ==========================================================================================

A zero-error run that reaches an end of the threshold range has no edge there, and the bench stops with an error.
The bench writes ``model_run.json`` (parameters, trained codes, scan and training trace) in its folder, from which ``make model-plots`` draws ``doc/bathtub.png`` and ``doc/training.png`` after running the bench at tt.
