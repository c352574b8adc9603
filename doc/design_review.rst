Design review
=============

The plan was reviewed before design work by reviewers who had the requirements and the plan and nothing else.
Each finding below comes with the case that breaks the plan, the change made to the plan, and the run that shows it.
Findings P1 to P3 come from a second reading of the plan and were worked through on the circuits as built.
A row whose run does not exist yet points at its entry in ``signoff/pending``, and a row whose run exists but does not pass yet (``limits``, ``limits_hot``, ``sample_phase``) is listed there too, with its figures.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - R1
     - A comparator with an emitter-follower input loses its bias at ss_cold, where the pad common mode falls to 1.96 V with the top tap code and a follower, preamp and 0.25 V tail need about 2.1 V.
     - serious
     - No input follower. The preamp is a degenerated npn pair driven straight from the pad or detector, with followers between preamp and latch.
     - ``comp`` bench at every corner, with the input at the top tap code's common mode, printing ``tail_min_v`` and ``lv_max_v``
   * - R2
     - The margin comparator sits on the pad, which swings by 300 mV during its trim against a 45 mV range, so the trim never ends. The detector's calibration switch cannot work at 2.2 V from 1.2 V logic.
     - serious
     - The driver has an idle input that turns both tails off, so both pads sit at vdd with no differential and both comparators are trimmed through their own inputs. The detector has no switch.
     - ``comp`` bench prints ``offset_shift_mv`` between vdd and the operating common mode; the bring-up case waits for the logic (``logic`` in ``signoff/pending``)
   * - R3
     - A comparator stuck low seeds the PRBS7 checker with its lock-up state, and every threshold reads zero errors, an open eye of 800 mV.
     - serious
     - The checker seeds from a non-zero state, locks after 127 clean samples, refuses a scan without PRBS7 or PRBS31, and reports a lock time-out and the samples compared.
     - logic bench cases with the comparator stuck low and stuck high (``logic`` in ``signoff/pending``)
   * - R4
     - strobe_en retimed straight from clk312 onto ck5 picks edge k or k + 1 as the CMOS delay moves with temperature, so the samples stop forming PRBS7.
     - serious
     - strobe_en travels as a ninth ser4 and c2e lane, is retimed at stage 1 with the data, then on ck2g5 and ck5 in the strobe block.
     - ``lane`` prints ``sample_phase_ui`` and ``strobes``; the monitor bench over corners is pending (``monitor``)
   * - R5
     - Single-level pairs at CML levels put their emitters at 1.55 V at ff_cold, over the lv limit for a tail, and a follower-driven driver puts 1.7 V across the off device.
     - serious
     - Device limits are stated (lv 1.32 V, Vce 1.6 V, Vbc +0.3 V). Single-level pairs use lv tails under npn cascodes, and the predriver's high level sits between vdd - 0.8 and vdd - 0.5 V.
     - every CML bench prints ``vbc_max_v``, ``vce_max_v``, ``lv_max_v`` and ``tail_min_v``; the ``limits`` bench checks every device of the lane at its operating point
   * - R6
     - The host launches txd on its own clock while clk312 has 32 possible start phases a word, so about one power-up in 13 samples txd as it changes.
     - serious
     - The logic exports clk_word and the host launches on it.
     - flow slack on the txd inputs (``flow`` in ``signoff/pending``)
   * - R7
     - With no bias or no reference clock, clk312 never runs, so the sequencer and its time-outs never run and STATUS keeps its reset value.
     - minor
     - A clock watchdog on clk_cfg, a bias_ok input and an asynchronous reset.
     - logic bench cases (``logic`` in ``signoff/pending``)
   * - R8
     - ngspice has no noise, so a divider can rest on its symmetric state and clk312 never starts.
     - minor
     - The lane deck sets an initial condition on one latch of each divider and of cdiv4, and fails when clk312 has not toggled by 8 ns.
     - ``lane`` start-up check (``clk312_start_ns``)
   * - R9
     - With the tap off and the comparator offset at its 8 mV limit, the even/odd budget is 7 ps against 6 ps.
     - minor
     - The duty loop runs with the tap at its set code, and the budget holds 3 mV of trimmed offset, 1 mV of ripple and half a DAC code.
     - ``lane`` finds its duty code with the tap set; the duty bench is pending (``duty``)
   * - R10
     - The first CI estimate left out the characterisation that duty and model repeat and the faults rerun at four corners.
     - minor
     - A CPU budget for each bench, short benches for the circuit faults, binary trim searches.
     - CI wall time in ``README.md``
   * - P1
     - The monitor's sampling phase is set by a bench source. If the final mux, predriver and driver are slower than that source assumes, the lane's strobe falls near a bit edge while the block bench reports mid-bit, and the scan reads a closed eye on a good lane.
     - serious
     - The lane run measures comp1's strobe against the real pad crossings and holds it within 0.2 UI of the bit centre at every corner. The monitor deck must take its ck5-to-pad delay from that measurement.
     - ``lane`` row ``sample_phase`` at every corner; the monitor deck rule stands in ``signoff/pending`` (``monitor``)
   * - P2
     - A scan steps through 128 threshold codes with 127 samples each and keeps only the current count, so a host polling the register bus misses most codes' final counts.
     - serious
     - After each code the scan stops with code, sample count and error count frozen, and moves on only when the host acknowledges the result.
     - logic bench scan case (``logic`` in ``signoff/pending``)
   * - P3
     - At 2.625 V and 105 C Vbe falls to about 0.75 V and the emitters of single-level pairs whose inputs sit at vdd rise to about 1.87 V, so an npn tail would see 1.72 V. No locked corner runs that case.
     - serious
     - Single-level pairs use lv tails under npn cascodes whose base (vcas) sits about 0.45 V above a Vbe, so the cascode takes the excess. An operating-point check of every device runs at 2.625 V and 105 C with the driver idle and active.
     - ``limits`` bench, row ``limits_hot`` (ff process, 2.625 V, 105 C)
