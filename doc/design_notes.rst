Design notes
============

Each note records a circuit or bench that did not work as first drawn, the cause, and the fix that is in the tree now.
Figures are from the schematic at tt unless a corner is named.

Mux tree and dividers
---------------------

**Latch Vbc over the limit.**
The latch and mux loads first gave 300 mV of swing, and the upper pairs, whose bases sit at collector level, reached Vbc 0.315 V.
The lv tails carry about 270 uA at their 0.8 to 0.9 V Vds, 10% above the unit current.
The loads were cut to 1 kohm, so the tree swung about 280 mV.
With the Vbe over R bias the tails carried 25% more current at -40 C, and the regeneration pairs again reached 0.30 V at ff_cold.
The latch and mux loads are now 854 ohm (about 215 mV) and the divider loads 238 ohm (about 240 mV), and the bias holds I R over temperature.
The worst Vbc is 0.271 V at ff_cold and 0.284 V at 2.625 V and 105 C (tree bench).

**Divider Vbc read 0.43 V.**
The first check used the model's internal Vbc, which includes the drop across the collector resistance at 1 mA in an Nx=1 device.
Every bench now takes Vbc from terminal voltages, and the divider's upper pairs are Nx=2.

**Stage 1 over its current budget.**
Twenty-six gates at one 250 uA tail each, with 100 uA followers, drew 12 mA against 8 mA.
The followers were cut to 70 uA (10.4 mA), with no loss of retime margin.
On the bias cell stage 1 drew 10.8 mA, and the clock and select followers are now 50 uA (9.9 mA at tt).

**Stage 2 sampled next to the data edge.**
Stage 1 changes its outputs a divider and a latch delay after the ck2g5 rise, so stage 2 taking its inputs on that same rise had about 70 ps of margin.
Stage 2 takes its clock inverted in the lane and samples on the ck2g5 fall, half a period from the data edges.

**Tree bench operating point did not converge.**
With the bias cell, tx_final and the c2e lanes in one deck, gmin and source stepping failed with NaN in the VBIC temperature limit.
The tree bench ramps its supplies from zero with ``uic`` and unbalances each divider's master by 20 mV, as the lane deck does.

**Tree bench compared nothing.**
A control variable named ``launch`` resolved to the XSPICE digital node of the same name, so no bit was compared and every bit counted as an error.
The variables were renamed.

CMOS front end
--------------

**Words one clk312 period out.**
The bench timed its words from a deck without the ser4 loads, and cdiv4's start phase depended on a floating dynamic node.
The bench sets both cdiv4 dynamic nodes with an initial condition and prints the data setup and hold at the load, so a slip shows as a figure.

**c2e tail collapsed when q fell.**
The complement lagged q by one inverter delay, so both switches were off for a moment and the tail node fell to 0.01 V.
A pass gate in the true path matches the delay, and the tail stays at or above 0.06 V.

**c2e current 15% low.**
The switch on-resistance left the tail at about 0.28 V.
The switches were widened from 4 um to 8 um and the load resized for 0.3 V.

**cml2cmos never toggled at ss_cold.**
The coupling node drifted for about 3 ns (40 kohm and 75 fF), the first stage ran near threshold, and cross-coupled keepers fought the second stage.
The feedback resistor is now 20 kohm, the stages are wider, and the keepers are gone.

**clk1g25 duty 42%.**
A weak final pmos and a slow fall on the driving stage skewed the clock.
The final stage is 48/12 um and the driving nmos 6 um.
At ss the duty drifted again, and the driving stage is now 14/7 um and the final nmos 24 um.

**Stage 1 sampled on the CMOS data edge.**
ser4 launches on clk1g25, which follows ck1g25 through cml2cmos, so the data reached stage 1 the whole CMOS path delay after the sampling rise: 535 ps at tt, 475 ps at ff_cold and 720 to 806 ps at the slow corners, within 6 ps of the next rise.
cml2cmos now takes the second divider's master output (``qm``), which leads ck1g25 by a quarter period (92 to 95 degrees), so the data lands 200 ps earlier.
The spread of the path is larger than the bit allows, so the margin is still short at the slow and fast corners (see the open problems).

**Static flops in ser4 and cdiv4.**
Static pass-gate flops were drawn to keep every node within the rails.
Charge injection from the pass gates still moved held nodes by 100 to 140 mV (1.40 V at ff_cold), the path grew to 777 to 1161 ps at ss_hot (23 errors in 90 bits) and clk312 lost edges at ss_cold.
ser4 and cdiv4 are the TSPC flops again, which carry every bit at every corner on the quadrature clock.

Final stage and driver
----------------------

**Clock buffer tail in saturation.**
The first stage's emitters follow the vdd - 0.3 V input common mode down to about 0.93 V at ss_cold, so an npn cascode at vcas would see Vbc +0.47 V, and a plain lv tail would reach 1.58 V at ff_cold.
The tail is a plain lv device under a 330 ohm rppd drop, and the duty DAC switches its devices at the gate, because series lv switches cannot work at that node.

**Driver emitters floating when idle.**
With both tails off the main pair's emitters drifted above 1.32 V at ff_cold.
Idle first turned on sinks that held the predriver outputs low, with a keeper on the tail node, but a tail with little or no current still let its emitter rise to 1.5 to 1.7 V at ff and 105 C.
The tails now always run, and idle lifts the bases of dump transistors 0.28 V above the predriver high level, so both tails flow to vdd and the pads carry no current.

**Driver tails starved at ss_cold.**
The main tail gates (about 1.4 pF) charged through an lv pass gate with 0.44 V of Vgs, so after 5 ns the gate sat at 0.44 V against vgn at 0.70 V and the pad swung 341 mVppd in the lane.
Every tail gate is tied to vgn, and the codes switch series devices in the low-voltage branches.

**Post-cursor tap over the lv limit.**
A tap tail at a low code let its emitter rise past 1.32 V at ff and 105 C, and no drop resistor fits both that case and ss_cold at full current.
The tap is four binary segments (0.3, 0.6, 1.2 and 2.4 mA), each with an always-on tail under a 0.5 V drop and a dump to vdd for an off bit.

**Idle feedthrough.**
With the predriver still toggling in idle, the base-collector capacitance of the pairs put 16 mV spikes on the pads.
Off-connected npn devices on the opposite pads cancel it, and the worst idle differential is 0.07 to 0.44 mV.

**Dump Vce at ff_cold.**
The dump collectors sit at vdd, and their Vce reached 1.61 to 1.65 V at release and at a code change.
The main pair is Nx=10, the predriver swings 0.2 V, and the release is ramped through 2 kohm and 0.1 pF.
The worst is 1.587 V (ff_wcs_cold).
A tap code changed while the driver is active still gives 1.618 V on the dumps at ff_cold, so the tap code is changed only while idle.

**Driver bench heap fault.**
The old driver bench ran a loop of ``op``, ``alter`` and ``set`` on the whole driver, and ngspice aborted once at ss_cold in CI with a heap fault.
Under valgrind a shortened copy of that loop shows an invalid read and write inside a freed heap block in ngspice itself, so the abort depends on what the allocator puts there later.
The bench is now one transient from ramped supplies with no ``op``, ``ac`` or ``alter``, and a second driver steps the tap codes.

**Start-up with the clock on.**
A sine at vdd - 0.3 V from t = 0 forward-biased tx_final's input pair while vdd was still near zero, and the driver bench died with "timestep too small" at ff_wcs_hot_low.
The clock's common mode ramps with the supplies.

**Final latch Vbc over the limit.**
At 280 mV of swing the latch and mux upper pairs reached Vbc 0.31 to 0.33 V on edge overshoot.
tx_final swings 250 mV on ck5 and 230 mV on dmain and dtap.

**Even/odd drift with self-heating.**
The output pair has a thermal time constant of about 7 ns, and the even/odd figure drifted 2 ps in a run.
The bench starts dmain and dtap balanced, which leaves about 0.7 ps of drift.

**Duty DAC gain 1.22 ps a code.**
Longer DAC devices brought the gain to 1.01 ps a code at tt.

**Duty DAC zero at the end of its range.**
The DAC devices were mirrored straight from vgn and drifted 13% against the tails, the gain fell to 0.83 ps a code, and the 45/55 correction needed code -25 at tt and code -33.5 at ss_hot.
The units now take their gate from a diode of equal units fed a fixed share of one tail unit, and 30 extra units on one side put the 45/55 correction between code -3 and +1 at every corner.

**Duty DAC gain spread.**
With 14 uA units the gain ran from 1.23 ps a code at ss_hot to 2.02 ps at ff_cold (temperature, process and the clock amplitude through the rppd termination each add to it).
The units are 10 uA, so the largest step is 1.83 ps at ff_cold, and the range reaches 35 ps or more past the 45/55 correction on both sides.

**DAC reference in triode.**
The reference mirror's diode left the reference unit at 0.18 V at ss_bcs_cold, which cost up to 25% of the DAC current.
The pmos devices are four times wider.

**Clock input pair Vbc 0.32 V.**
At the top code the DAC current pulled the first stage down while the input peaked (ss_cold).
The first-stage loads are 134 ohm.

**Retiming swing on the bias cell.**
The unit tails carry about 1.2 mA at their drain voltage, which gave 0.28 V of swing.
The latch loads are 190 ohm and the main mux loads 127 ohm, so dmain swings 0.20 to 0.24 V and the predriver 0.29 to 0.36 V.

**Final bench sign and gain against the lane.**
The final bench's clock had ck5in_p high for 45% of a period where the lane's is high for 55%, and it ran on an ideal bias, so it corrected at code +24 where the lane needed -25.
The bench uses the lane's clock source and the bias cell.

Comparator and strobe
---------------------

**Comparator master latch over the device limits.**
With the whole latch at follower level the steering devices saw about 1.76 V at cold.
The master's data pair sits at follower level and the strobe steers its collectors, with a dump node that always carries one tail.

**Trim and threshold DACs disturbed vgn.**
Turning DAC sources on and off moved about 0.2 pC through their gates and lifted vgn by 20 mV for several ns.
The DACs now steer current between the preamp and a dump cascode, so the sources never switch.

**DAC cascode Vce 1.85 V.**
Two cascodes are stacked, the upper one at 0.87 vdd.

**Hysteresis from the slave latch.**
The slave's swing kicked a master that was still resolving, which gave more than 2 mV of hysteresis in mismatch samples.
Two dummy transistors cancel the kick, and the slave clock is delayed about 30 ps.

**Comparator offset about 25 mV.**
The npn mismatch model gives about 3.5 mV of Vbe spread whatever the emitter count, and the first preamp had a gain of 0.33.
The preamp gain was raised to 0.5 with npn tails, and the raw offset spanned -21 to +17 mV over 20 samples, inside the trim range.

**Comparator tails over the Vbc limit at ss_cold.**
The split npn tails had their bases at vcas while their collectors sat one Vbe under the input, so with the pad's common mode at 1.96 V they reached about +0.4 V.
The preamp has one npn tail with its base on vdd_lv over an lv unit, and 1.4 kohm in each emitter, so tail mismatch is common mode.
The worst Vbc on the comparator bench is 0.268 V (ff_cold).

**Input pair saturated with the threshold DAC at its end.**
A pad 0.3 V from the operating common mode fully steers the pair, and the DAC adds 252 uA to the same collector, which put about 0.5 V forward on the pair with 800 ohm loads.
A 300 uA tail and 600 ohm loads keep the collector within 0.34 V of vdd, and the preamp gain is about 0.38.

**CMOS output disagreed with the latch.**
The level shift compared about 85 and 58 uA through three small mirrors, a margin that lv mismatch could consume, so up to 10 of 61 decisions disagreed in mismatch samples.
Followers ahead of the resistors widen the current ratio, and the mirrors are 0.35 um long.
The output crosses 510 ps after the strobe at ss_hot, and no decision disagrees in any of 20 samples or at any corner.

**Master hold device at 1.66 V on the real strobe.**
At the strobe cell's falling edge neither tail flowed into the dump node for about 30 ps.
A 0.1 pF capacitor on the dump node brings the peak to 1.56 V at ss_cold.

**Strobe gate device at 1.70 V.**
The lower pair took its collector straight from strobe_p, so with its input low at ss_cold the device held 1.70 V, which a check of the final point had missed.
A cascode with its base at vdd brings every strobe device under 1.29 V.

**Comparator bench time steps.**
With the bias cell and the strobe cell in the bench, some mismatch samples stopped with "timestep too small" where the transient resumed after a code change, under trap in the strobe followers and under gear in the bias core.
The codes reach the comparator through 2 kohm and 10 fF, as from the logic, every stop falls 80 ps into a ck5 period, every node carries 1e12 ohm, and the bench integrates with gear at a reltol of 1e-4.
That carried all 20 samples at tt, but ff_cold then stopped in the bias core at 11.7 ns, after a resume.
Trap with xmu, a larger gmin, a looser or tighter minbreak and more iterations did not help, and a reltol of 5e-4 broke three samples instead.
A largest step of 4 ps carries every sample and every corner.

**Strobe gave a spurious first pulse at ss_cold.**
The latches' power-up state let one pulse through before the first enable.
The bench counts pulses after 600 ps, and the lane counts only strobes inside the compared window.

Bias
----

**Bias with a second operating point.**
A collector resistor on the core transistor let it saturate at high current, and one mismatch sample settled there with vgn at 1.28 V.
The resistor was replaced by a diode-connected npn.

**Bias did not start within the simulation.**
With a 0.5 ns supply ramp the first bias cell sat at vgn 0.07 V after 15 ns, because its start-up resistor charged 10.8 pF of decoupling and 21 pF of tail gates.
vgn is driven by an npn follower from a replica node, and a start-up kick injects into the core until the core draws current, then rests on the rails.

**I R fell with temperature.**
With Vbe over rppd alone, the unit current times the tree load fell from 270 to 222 mV between -40 and 105 C at tt.
A group of tenth-density npn devices on the Vbe node adds delta-Vbe over 0.56 kohm to the core current, which cancels the fall.
A diode between the mirror and that group keeps its Vce under 1.6 V.

**Supply dependence of the mirror.**
The pmos output conductance moved the unit current by 1.7% for a 5% change in vdd, which put ss_cold at -4.3%.
30 kohm from vdd into the core takes the same current off the mirror, and ss_cold is at -2.4%.

**Mismatch of the reference.**
The kit draws HBT mismatch once for each device whatever its emitter count, so the follower-to-replica Vbe offset and the core's delta-Vbe gave 3.7% rms of I R.
The core, replica and follower are groups of separate devices and the replica is four units, which brings it to 1.5% rms, at the cost of 3.9 mA at tt against 3.6 mA before.

**vcas settling.**
A diode with an emitter resistor left a 1 ns time constant on 3.7 pF, and the start-up kick landed vcas 4% high cold and 6% low hot, so vcas took 5.1 to 5.5 ns to settle.
A shunt npn holds vcas at one Vbe plus one unit's drop over 1.5 kohm, taken from the replica node, and the worst settling time is 3.65 ns.
The kick that fed vcas saw 1.43 V at 2.625 V and 105 C and now feeds the mirror branch instead.

**bias_ok early at hot, low supply.**
At ff_hot_low bias_ok rose 35 ps before vgn was within 5%.
A 0.7 um sensing device gives at least 0.2 ns of margin.

Channel
-------

**Ladder too slow for the lane.**
Fifty segments with four skin sections and four dielectric branches on every capacitance cost about 6.5 CPU seconds per ns of transient.
Twenty-five 1 mm segments, three skin sections and three dielectric branches on the capacitances to the plane and within each pair cost about 1 s per ns, and the analytic solution uses the same matrices.

**Differential impedance 109 ohm.**
The skin sections add internal inductance.
The trace height was lowered to 27 um, which gives 101.5 ohm at 5 GHz.

Lane
----

**Lane operating point never converged.**
ngspice's operating point of the whole lane failed in gmin stepping, source stepping and its transient start, and every node went NaN.
The flops of ser4 and cdiv4 leave dynamic nodes floating at DC, and with tx_final driving the dividers the Newton iteration never settled.
Every lane deck starts from zero with both supplies ramping up in 0.5 ns (``uic``), so no operating point is solved, and each divider's master gets a 20 mV imbalance so that a noiseless start does not rest on its symmetric state.

**Data run aborted past 15 ns.**
The tt data run stopped at 16.437 ns with "timestep too small" at the bench supply of the word buffers.
Past 2^-26 s (14.9 ns) 100 ulp of time is larger than ngspice's default minbreak, so a PWL corner missed by a rounding error forced a sub-femtosecond step that a nearly idle source could not converge through.
Every transient deck carries ``.options minbreak=1e-15``, and a test checks that the lane, duty and limit decks do.

**Aggressor corners inside the bias start-up.**
The data run then stopped with "timestep too small" at 1.94 to 2.40 ns in a comparator tail, under gear and trap alike, each time on an aggressor PWL corner while the bias was still settling.
The aggressors start switching at 4 ns, after the bias has settled and before the first word reaches the pad.

**Word ROM on Icarus stalled.**
A d_cosim word source on Icarus made no progress past the first word launch (4.07 ns) in more than 10 CPU minutes, while the same deck with static words ran through.
The words come from an XSPICE ``d_state`` machine stepped by clk312 through an ``adc_bridge`` with 1 ps delays, and reach ser4 through a ``dac_bridge`` with 50 ps edges and the kit's buffers, so there is one run for each corner and no phase is carried from another run.

**Stream alignment picked the wrong period.**
Lining up a periodic PRBS by matches less mismatches could choose a shift that put the start-up bits into the compared window.
The alignment uses the share of mismatches, and a test shows that the old score fails.

**Idle pads settle through the channel.**
Two nanoseconds after idle the pads of the limits run were still 28 mV under vdd, because they settle through the far end's centre tap with about 0.9 ns.
The idle state is read 3.5 ns after idle is asserted, where the pads are within 15 mV of vdd, and the run fails if they are more than 20 mV away.

**Duty code read from an unsettled detector.**
From a power-up the detector and the self-heating of the driver pair needed about 20 ns, and a 15 ns probe read half the detector gain, so each probe ran 25 ns and averaged its last 2 ns.
With the driver's tail gates on vgn the pad mean of the 1010 pattern at code -16 still moves 72 mV (about 24 ps of even/odd) between 3 and 25 ns at tt, and about 1 mV a ns at 25 ns.
The detector's own poles are 1.2 ns, so the drift comes from tx_final.
The duty search takes its zero from the last 2 ns and from the 2 ns before, and fails when the two are more than a quarter code apart, so it fails at tt and ss_cold instead of returning a code that is not settled.

Open problems
-------------

**Stage-1 margin over corners.**
The CMOS path from the quadrature edge to the c2e output runs 489 to 548 ps at tt, 734 to 819 ps at ss_hot, 857 to 942 ps at ss_cold and 334 to 375 ps at ff_cold (cmos bench in CI), 552 ps of it in cml2cmos at ss_cold.
No fixed clock phase keeps 200 ps from the data edges on both sides over that spread: the margin is 71 ps at ss_cold, 196 ps at ss_hot and 127 ps at ff_cold on the cmos bench, with no bit error at any corner.
The logic is to pick one of the second divider's four phases at bring-up.

**TSPC nodes over the lv limit.**
Clock coupling lifts the stacked nodes of the TSPC flops in ser4 and cdiv4 0.1 to 0.3 V beyond the rails, 1.39 to 1.53 V across some devices.
Static flops that stay within the rails were too slow at ss (see the CMOS front end).

**Duty settling from power-up.**
tx_final's even/odd drifts for more than 25 ns after the supplies ramp, so the lane's duty probes do not settle.

**Monitor sampling phase.**
comp1's strobe lands 0.28 UI from the pad's bit centre at tt against 0.2 UI.
