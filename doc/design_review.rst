Design review
=============

The plan was reviewed before design work by reviewers who had the requirements and the plan and nothing else.
Each finding below comes with the case that breaks the plan, the change made to the plan, and the run that shows it.
Findings P1 to P3 come from a second reading of the plan and were worked through on the circuits as built.
A row whose run does not exist yet, or that is not met yet, points at its entry in ``signoff/pending``, where its best figure is given.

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
     - ``comp`` bench prints ``offset_shift_mv`` between vdd and the operating common mode; logic bench case ``bringup`` at every corner's parameters
   * - R3
     - A comparator stuck low seeds the PRBS7 checker with its lock-up state, and every threshold reads zero errors, an open eye of 800 mV.
     - serious
     - The checker seeds from a non-zero state, locks after 127 clean samples, refuses a scan without PRBS7 or PRBS31, and reports a lock time-out and the samples compared.
     - logic bench cases ``comp1_stuck`` (low and high) and ``scan_refused_without_prbs``
   * - R4
     - strobe_en retimed straight from clk312 onto ck5 picks edge k or k + 1 as the CMOS delay moves with temperature, so the samples stop forming PRBS7.
     - serious
     - strobe_en travels as a ninth ser4 and c2e lane, is retimed at stage 1 with the data, then on ck2g5 and ck5 in the strobe block.
     - ``lane`` rows ``sample_phase`` and ``strobe_count``, ``monitor`` row ``monitor_sample_phase`` at every corner
   * - R5
     - Single-level pairs at CML levels put their emitters at 1.55 V at ff_cold, over the lv limit for a tail, and a follower-driven driver puts 1.7 V across the off device.
     - serious
     - Device limits are stated (lv 1.32 V, Vce 1.6 V, Vbc +0.3 V). Single-level pairs use lv tails under npn cascodes, and the predriver's high level sits between vdd - 0.8 and vdd - 0.5 V.
     - every CML bench prints ``vbc_max_v``, ``vce_max_v``, ``lv_max_v`` and ``tail_min_v``; the ``limits`` bench checks every device of the lane at its operating point
   * - R6
     - The host launches txd on its own clock while clk312 has 32 possible start phases a word, so about one power-up in 13 samples txd as it changes.
     - serious
     - The logic exports clk_word and the host launches on it.
     - logic bench case ``host_pattern_on_clk_word``; flow slack on the txd inputs (``flow`` in ``signoff/pending``)
   * - R7
     - With no bias or no reference clock, clk312 never runs, so the sequencer and its time-outs never run and STATUS keeps its reset value.
     - minor
     - A clock watchdog on clk_cfg, a bias_ok input and an asynchronous reset.
     - logic bench cases ``bias_never_ok``, ``clk312_never_runs``, ``clk312_stops`` and ``reset_leaves_no_unknown``
   * - R8
     - ngspice has no noise, so a divider can rest on its symmetric state and clk312 never starts.
     - minor
     - The lane deck sets an initial condition on one latch of each divider and of cdiv4, and fails when clk312 has not toggled by 8 ns.
     - ``lane`` start-up check (``clk312_start_ns``)
   * - R9
     - With the tap off and the comparator offset at its 8 mV limit, the even/odd budget is 7 ps against 6 ps.
     - minor
     - The duty loop runs with the tap at its set code, and the budget holds 3 mV of trimmed offset, 1 mV of ripple and half a DAC code.
     - ``duty`` rows ``even_odd`` and ``even_odd_swapped``, trained with the tap at its set code
   * - R10
     - The first CI estimate left out the characterisation that duty and model repeat and the faults rerun at four corners.
     - minor
     - A CPU budget for each bench, short benches for the circuit faults, binary trim searches.
     - CI wall time in ``README.md``
   * - P1
     - The monitor's sampling phase is set by a bench source. If the final mux, predriver and driver are slower than that source assumes, the lane's strobe falls near a bit edge while the block bench reports mid-bit, and the scan reads a closed eye on a good lane.
     - serious
     - The lane run measures comp1's strobe against the real pad crossings and holds it within 0.2 UI of the bit centre at every corner. The monitor bench measures the ck5-to-pad delay of tx_final and the driver in its own run and plays a pad-like waveform at that delay.
     - ``lane`` row ``sample_phase`` and ``monitor`` row ``monitor_sample_phase`` at every corner
   * - P2
     - A scan steps through 128 threshold codes with 127 samples each and keeps only the current count, so a host polling the register bus misses most codes' final counts.
     - serious
     - After each code the scan stops with code, sample count and error count frozen, and moves on only when the host acknowledges the result.
     - logic bench case ``scan_freezes_until_acknowledged``
   * - P3
     - At 2.625 V and 105 C Vbe falls to about 0.75 V and the emitters of single-level pairs whose inputs sit at vdd rise to about 1.87 V, so an npn tail would see 1.72 V. No locked corner runs that case.
     - serious
     - Single-level pairs use lv tails under npn cascodes whose base (vcas) sits about 0.45 V above a Vbe, so the cascode takes the excess. An operating-point check of every device runs at 2.625 V and 105 C with the driver idle and active.
     - ``limits`` bench, row ``limits_hot`` (ff process, 2.625 V, 105 C)

Review of the first transistor lane
-----------------------------------

The netlists, the benches and the lane bench of the first transistor lane were read as built, the lane was run at every corner, and copies of its decks were varied to find the abort.
Each finding below was shown by a run before it was fixed.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - H1
     - The tt data run stopped at 16.437 ns with "timestep too small". Past 2^-26 s a PWL corner missed by 101 ulp is larger than ngspice's default minbreak, forces a sub-femtosecond step, and the nearly idle bench supply of the word buffers cannot converge through it.
     - serious
     - ``.options minbreak=1e-15`` in every transient that runs past 15 ns (lane, duty probes, limits, comparator, tree), and a test that the lane deck carries it.
     - the lane's data run at every corner; ``tests/test_lane.py``
   * - H2
     - The bias set Vbe over R, so the unit tail carried 197 uA at ss_hot and 312 uA at ff_cold against 250 uA, the pad swing in the lane fell to about 480 mVppd at ss_hot and the tree's Vbc rose cold. Block benches ran on ideal bias.
     - serious
     - A delta-Vbe current adds to Vbe over R in the bias core, with a supply feed that cancels the mirror's output conductance, so I R holds within -2.8 to +2.1% over -40 to 105 C, the res corners and every crossed corner. Every block bench instantiates the bias cell.
     - ``bias`` rows ``bias_ir``, ``bias_ir_temp`` and ``bias_ir_mismatch``; ``pad_swing`` and the tree's ``tree_vbc`` at every corner
   * - H3
     - The duty DAC gave 0.83 ps a code, and the 45/55 correction needed code -25 at tt and lay at or past the end of the range at the slow corners. The lane's two probes extrapolated the detector's zero at ss_cold to code -37 and clipped it silently.
     - serious
     - The DAC units are mirrored from a reference of equal units and centred on the 45/55 correction, which lies between code -3 and +1 at every corner, with 1.2 to 1.6 ps a code and 35 to 54 ps of range past it on each side. On the bias cell the detector's zero sits within 0.5 ps of the pad's own even/odd zero at every corner and crossing. The lane's duty search fails when the zero would leave the range and checks the sign of the detector at the code it found.
     - ``final`` rows ``duty_margin_low``, ``duty_margin_high``, ``duty_step``, ``duty_sign``, ``duty_zero``, ``final_corrected``, ``detector_zero`` and ``final_settle``; ``lane`` duty search at every corner. The DAC reference that drifted for more than 25 ns after power-up settles with about 1 ns, and the lane's zero moves at most 0.08 codes between its last two spans; the self-heating left after 11 ns (0.10 to 0.21 ps, row ``final_settle``) is listed in ``signoff/pending``
   * - H4
     - Stage 1 sampled on the edge family that launches ser4's data, so its margin was the whole CMOS path delay, which moved from 475 ps at ff_cold to 806 ps at the slow corners against an 800 ps bit (32 errors at ss_hot).
     - serious
     - The front end is measured piece by piece in the cmos bench, and its path from the divider edge to the c2e output runs 388 to 1023 ps over the corners, more than a fixed phase can centre. A selector ahead of cml2cmos passes one of the second divider's four phases, and a probe of the CMOS path at each corner picks the code that puts the c2e edges mid-bit (codes 0, 3, 2 and 1 at tt, ss_hot, ss_cold and ff_cold). The logic cannot make that choice yet (V4).
     - ``cmos`` rows ``cmos_errors``, ``cmos_retime_setup`` and ``cmos_retime_hold`` at the probe's code; ``lane`` row ``retime_margin``
   * - H5
     - The lane logged its strobes but checked nothing, folded every strobe into one UI, and never probed comp0 or comp1, so a strobe on every ck5 edge or a dead comparator passed.
     - serious
     - The lane checks one strobe in every 64-bit word of the compared window, comp1's decisions against the sent bits at its mid threshold, and comp0's decision on the detector at the lane's duty code.
     - ``lane`` rows ``strobe_count``, ``comp1_check`` and ``comp0_check`` at every corner; ``tests/test_checks.py`` and ``tests/test_lane.py``. comp1_check first found one wrong decision in two at tt and ff_cold: the comparator's slave closed after its master reopened and passed the next bit through. The slave now closes as the master reopens, and the strobe is delayed so that comp1 samples mid-bit. Where comp1 samples is measured in the lane's own run since V1
   * - H6
     - At ss_cold with the top tap code the pad's common mode is about 1.96 V, and the comparator tails, with their bases at vcas, reached Vbc about +0.4 V. The idle trim sees neither that common mode nor the pad's static offset.
     - minor
     - One npn tail with its base on vdd_lv over an lv unit, emitter resistors and 600 ohm loads, so every comparator device is inside its limits from 1.95 V to vdd with the threshold DAC at both ends. The trimmed offset is checked at the operating common mode, and the pad's static offset (3.4 mV, 1.7 to 2.3 ps) is carried in the even/odd budget.
     - ``comp`` rows ``comp_shift``, ``comp_shift_samples``, ``comp_vbc``, ``comp_vce`` and ``comp_lv`` at every corner and at 2.625 V and 105 C, with a case at the detector's level for the top tap code (vdd - 0.47 V). The limits bench had read comp0's tail at Vbc 0.325 to 0.530 V on a detector still charging 6 ns after power-up; it now holds the driver idle from power-up and reads it active after release, and finds no device over a limit
   * - H7
     - signoff runs only the benches that a row uses, so the bias, tree, final and cmos benches never ran in CI. The cmos bench failed its operating point at three corners, and the final bench corrected 45/55 at code +24 where the lane needed -25, because its clock was high 45% of a period and its bias was ideal.
     - serious
     - Every bench instantiates the bias cell and carries rows on what it exists to show. The final, driver and tree benches take the lane's 5 GHz clock source, and the sign of the duty code is a row: a rising code lengthens ck5_p's high phase, so even minus odd falls. Inputs that come from other blocks in the lane are trapezoid or sine sources through a source resistance in the comp, strobe, detector, div2, cmos, final and driver benches (table in ``README.md``).
     - rows of the ``bias``, ``tree``, ``div2``, ``final``, ``detector``, ``cmos``, ``driver``, ``comp`` and ``strobe`` benches
   * - H8
     - The pad swung 341 mVppd at ss_cold in the lane against 589 mVppd on the driver bench, whose inputs and bias were ideal.
     - serious
     - The driver's tail gates charged through an lv pass gate with 0.44 V of Vgs and never reached vgn at ss_cold. Every tail gate is tied to vgn and the codes switch series devices. The driver bench is fed by tx_final and the bias cell, and the lane prints its own pad swing.
     - ``driver`` rows ``pad_swing``, ``deemph_range`` and ``deemph_step`` at every corner; the lane's pad swing (778 mVppd at ff_cold with the tap at code 5)

Review of the lane at every corner
----------------------------------

The netlists, benches and lane script were read as built, and the waveforms and logs of a full CI run were read at every corner.
The findings concern what the logic, the model and the layout will rest on.

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - V1
     - The lane took comp1's sampling instant as its strobe crossing plus an aperture typed in from the comp bench at each corner, and comp1_check rested on two decisions, of which one changed in a run, so a sampler one bit early or late passed in a quarter of strobe positions.
     - serious
     - The lane bench runs a short sampler deck of its own after the data run: the bias cell, a strobe cell and a comparator on the data run's recorded ck5, ck2g5 and strobe-lane waveforms. A bisection with pad steps at the pad's own swing, common mode and edge finds the flip instant, and six decisions on isolated bits of the recorded pad join the data run's own. The typed-in table is gone.
     - ``lane`` rows ``sample_phase`` and ``comp1_check`` (10 decisions a corner, both values, fewer than 8 fail the bench); ``tests/test_lane.py`` shows a sampler one bit early or late failing
   * - V2
     - The comparator outputs changed 46 to 274 ps before the next clk312 rise, later near threshold, and no clk312 edge was defined for the logic to capture them.
     - serious
     - strobe_en rides lane 8 input d2, and the logic captures both comparators on the second clk312 rise after the rise that launches the word (``doc/ports.rst``), so the outputs change near the middle of a period. The lane reads both comparators at that edge.
     - ``lane`` rows ``capture_setup`` and ``capture_hold`` (at least 0.5 ns) at every corner, over every output change of the data run and the sampler deck's decisions at 1 mV of either sign
   * - V3
     - The 20 fixed-seed samples have an untrimmed offset sigma of 14.7 mV, and the six-bit trim reached about 3 sigma toward its +31 end.
     - serious
     - Not fixed. More preamp gain does not fit the input pair's Vbc, four-unit input devices reached 3.9 sigma and moved the aperture, and a seventh trim bit met the rows (6.2 and 6.3 sigma) but delayed the lane's first clk312 rise past 8 ns at ss_cold (``doc/design_notes.rst``). The bench now measures the coverage in every sample.
     - ``comp`` rows ``comp_trim_sigma`` and ``comp_trim_sigma_bottom`` (sigma over mean of the offset left at each end code, at most 0.2, so at least 5 sigma), listed in ``signoff/pending`` at 0.337 and 0.278
   * - V4
     - The stage-1 phase came from a Python probe of the c2e edges that the logic cannot repeat, a fixed code lost margin with temperature (ss_hot's code leaves 183 ps of setup at -40 C), and switching phase_sel moves clk312.
     - serious
     - Not fixed. The front end was measured piece by piece at every corner and at 2.625 V and 105 C: the c2e edges span 627 ps over the corners against the 400 ps that one phase can hold, and three attempts to shorten the path missed (``doc/design_notes.rst``). The probe, phase_sel and their limits stand. A trained code on the four quarter-period phases would not hold the row either, because the edges move 117 ps with temperature at ss and training would have to centre them to within 41 ps, so the logic gets no observable or glitch-free switch on these phases; steps of about 80 ps or a path that moves less with temperature are needed.
     - ``cmos`` rows ``cmos_retime_setup_hot`` and ``cmos_retime_hold_hot`` at 2.625 V and 105 C; the rest is ``stage1_phase`` in ``signoff/pending``
   * - V5
     - 31 balance units centred the duty DAC on the bench clock's own 45/55, so with a 45/55 clock of the other sign tt corrected only at code +30.3 and ss_cold not at all.
     - serious
     - A seven-bit DAC (-64 to +63) with no balance units, so code 0 leaves a 50/50 clock unchanged, on a first stage of four tail units with 105 ohm loads. Either sign of 45/55 is corrected between codes 15 and 19 from the middle, with 48 ps or more to spare, in steps of 1.1 to 1.6 ps.
     - ``final`` rows for the lane's clock and the ``_swapped`` rows for the other sign at every corner
   * - V6
     - Vce was held to the typical BVCEO (1.6 V), and neither collector current density nor reverse Vbe was checked.
     - minor
     - The limits bench checks collector current against 3.5 mA an emitter unit and emitter above base against 1.0 V, and lists every device over 1.4 V with the resistance its base sees. ``doc/ports.rst`` gives the basis of the 1.6 V limit.
     - ``limits`` rows ``hbt_current``, ``reverse_vbe``, ``hbt_current_hot`` and ``reverse_vbe_hot``
   * - V7
     - README and this document said that every block bench was fed by the lane's own sources and that comp1 sampled mid-bit by the comp bench's aperture, and listed met rows as failing.
     - minor
     - The claims now say what was run, with a table of what feeds each block bench in ``README.md``.
     - ``README.md`` and this document

Review of the logic, the model and the trained lane
---------------------------------------------------

The logic, the model and the benches that hold them against the transistors were read as built, each loop and failure case was run in the logic bench on the model's plant, and the benches on transistors were run at every corner (``signoff sim``, schematic).

.. list-table::
   :header-rows: 1
   :widths: 5 34 8 28 25

   * - id
     - failing case
     - severity
     - fix
     - covered by
   * - L1
     - A comparator whose offset lies beyond its trim's reach ends its binary search at a range end with an unchanged decision, and a sequencer that took that code would go on to the duty loop with a comparator that cannot decide.
     - serious
     - A trim or duty search that ends at either end with an unchanged decision stops the sequencer with ``fail`` and its cause (``trim0``, ``trim1``, ``duty_range``) in STATUS, with the driver left idle.
     - logic bench cases ``offset_beyond_trim`` (comp0 and comp1) and ``duty_beyond_range`` (either end), ``bringup_negative_offsets`` for offsets of the other sign
   * - L2
     - comp1 stuck low or high gives a constant sample stream, which a checker seeded from it would take for a locked PRBS and score as an open eye at every threshold.
     - serious
     - The checker counts only while its history is non-zero, locks after 127 clean samples, reports a lock time-out after 1023 samples and refuses a scan without PRBS7 or PRBS31 (R3).
     - logic bench cases ``comp1_stuck`` (low and high) and ``scan_refused_without_prbs``; fault ``checker_seeds_from_zero`` on ``logic_failures``
   * - L3
     - Register writes in the first two clk_cfg cycles after reset release are dropped by the reset synchroniser, so a host that writes the tap at once trains at tap code 0.
     - minor
     - The rule is stated in ``doc/logic.rst``: the host waits three clk_cfg cycles after reset release before its first write. The lane and duty benches check that the logic trained at their own tap code.
     - logic bench cases through the harness; ``lane`` and ``duty`` stop on another tap code
   * - L4
     - The duty walk stops on either code next to comp0's turning point, so the loop's end point is up to a whole DAC step from zero, not half, and the trim search keeps up to one trim code of comp0's offset.
     - minor
     - The even/odd budget in ``doc/duty.rst`` counts both from each corner's own figures: 1.85 to 2.95 ps against 6 ps with the lane's clock.
     - ``duty`` rows ``even_odd`` and ``even_odd_swapped`` at every corner
   * - L5
     - The model adds up the even/odd effect of each duty bit measured alone, and at ff_cold the sign bit alone moves about 99 ps of even minus odd against about 91 ps for the six low bits together, so the logic trained on the model stops at code -12 where the transistors' zero lies between -14 and -15.
     - minor
     - Not fixed. The duty bench runs the transistors at the logic's code and reads 3.53 ps at ff_cold, within 6 ps. Bits measured about a code near the zero, rather than from code 0, would cut the error (``doc/design_notes.rst``, Duty bench).
     - ``duty`` row ``even_odd``; ``lane`` row ``model_eye``
   * - L6
     - comp1's threshold step followed the 0.5/4.4 um units on vgn, whose ratio to a tail unit moves -6.7% to +10.6% over the corners, so code +63 reached only 352 mV at ss_hot and the scan's codes did not mean the same millivolts at every corner.
     - serious
     - The threshold DAC has a reference of its own, a blend of a tail unit and long units mirrored into a diode of DAC units whose drain matches the DAC's, so the step is 6.49 to 6.84 mV a code and both ends reach 406 mV or more.
     - ``monitor`` rows ``monitor_thr_step`` and ``monitor_thr_range`` at every corner
   * - L7
     - Without the duty probes, comp0_check rested on the data run's decisions where the detector is 1 mV or more from zero, four a corner.
     - minor
     - The lane's sampler deck adds four decisions of comp0 at its trained trim code on 3 mV of alternating sign at the detector's common mode, the share of the budget left to its trimmed offset; decisions of one sign only fail the bench.
     - ``lane`` row ``comp0_check`` (8 decisions a corner)
   * - L8
     - A duty DAC fault that the bring-up does not see passes every model row: the DAC reaches about 80 ps against the 20 ps needed, so an open low bit or half a sign bit still trains.
     - minor
     - The planted circuit fault on the model is the DAC's reference copy mirror drawn at m=6 for m=48, which cuts every step to about 0.25 ps, so the loop ends on its rail and bring-up fails with ``duty_range``.
     - fault ``duty_reference_copy`` on ``bringup``; fault ``bias_mirror_copy`` on ``bias_ir``
   * - L9
     - A slow supply ramp lifts bias_ok with vgn 32 to 56% short, so a start written then trims on an unsettled bias.
     - minor
     - bias_ok is valid, and start is written, only once both supplies are within range.
     - no bench
   * - L10
     - At ss_hot a sample's offset grows from -41.5 mV at tt past the six-bit trim's 45 mV reach, so bring-up fails.
     - serious
     - Trim units of 0.3/7 um, 2.5 mV a code, reaching 68.5 mV at ss_hot.
     - ``comp`` row ``comp_offset_hot``

Crossed corners
---------------

The locked corners pair slow devices with hot or cold and fast devices with cold.
The crossings that the specification's ranges also allow are in ``corners/crossed.toml`` and are run by hand with ``signoff sim corners/crossed.toml BENCH --corner NAME``, not in CI.

============== ======= ====== ======== ======== ======= ==================================================
corner         devices temp   vdd      res, cap hbt     case
============== ======= ====== ======== ======== ======= ==================================================
ff_hot_low     ff      105 C  2.375 V  bcs      bcs     fast and hot at low supply
ff_wcs_cold    ff      -40 C  2.625 V  wcs      bcs     fast devices against slow passives
ff_wcs_hot_low ff      105 C  2.375 V  wcs      bcs     fast devices against slow passives, hot, low supply
ss_bcs_cold    ss      -40 C  2.375 V  bcs      wcs     slow devices against fast passives
ss_bcs_hot     ss      105 C  2.375 V  bcs      wcs     slow devices against fast passives, hot
ss_cold_high   ss      -40 C  2.625 V  wcs      wcs     slow and cold at high supply
============== ======= ====== ======== ======== ======= ==================================================

Every block bench but the limits bench was run at each of the six crossings on the cells of commit 4aaec85, on the schematic, with ``signoff sim corners/crossed.toml BENCH --corner NAME`` (comp at part 1, without its mismatch samples).
With the corners given on the command line, the rows that otherwise run ff_cold at 105 C ran every crossing at 105 C, so ff with wcs passives and ss, each at 2.625 V and 105 C, were run too.
Every row held except these:

- ``cmos_lv`` reads 1.339 V at ss_cold_high, where Miller kicks lift flop nodes of ser4 and cdiv4 over the 1.26 V rail, and 1.326 V at ss with 2.625 V and 105 C, where a node of the CMOS path reaches 66 mV over the rail (which node was not looked up), against 1.32 V.
- ``final_settle`` reads 0.175 to 0.446 ps against 0.1, as it misses at the locked corners.
- The tree bench at ff with wcs passives, 2.625 V and 105 C stopped with "timestep too small" at 0.41 ns in a stage-2 follower at its 6 ps largest step. The same deck run by hand at 4 ps ran through with no bit wrong, Vbc 0.282 V, Vce 1.06 V and lv 1.20 V.

The closest figures were I R at -2.75% (bias, ss_bcs_cold at -40 C), the comparator's Vce at 1.585 V (ss_bcs_cold), the driver's Vce at 1.584 V (ss_cold_high), the divider Vbc at 0.284 V (ff_wcs_cold at 105 C), the comparator's aperture from -44 to -56 ps against -37 to -65 ps at the locked corners, and 285 ps of stage-1 hold on the cmos bench (ss_bcs_cold).
The div2 bench also drives cml2cmos from the quadrature output at 1.75 GHz (7 GHz in), above its 1.25 GHz use, and there cml2cmos passed no clock edge at ss_bcs_cold; this is printed and gates nothing.
The lane and the limits bench were not run at the crossings, and ``cmos_lv`` is open, so the crossed corners are not closed.
