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

Comparator, strobe and bias
---------------------------

**Bias with a second operating point.**
A collector resistor on the core transistor let it saturate at high current, and one mismatch sample settled there with vgn at 1.28 V.
The resistor was replaced by a diode-connected npn.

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
The preamp gain is now 0.5 with npn tails, and the raw offset spans -21 to +17 mV over 20 samples, inside the trim range.

**Strobe gave a spurious first pulse at ss_cold.**
The latches' power-up state let one pulse through before the first enable.
The bench counts pulses after 600 ps, and the lane's strobe figure counts only strobes inside the compared window.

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
The same deck without the nine ser4 and cdiv4 converged in 13 s, but the regenerative latches of the tree still made the full operating point take more than 10 minutes.
Every lane deck now starts from zero with both supplies ramping up in 0.5 ns (``uic``), so no operating point is solved, and each divider's master gets a 20 mV imbalance so a noiseless start does not rest on its symmetric state.
A static redraw of ser4 and cdiv4 (clocked-inverter flops with keepers, 122 and 46 transistors) was tried and dropped.
The lane's operating point still failed with a single static ser4 whose inputs sat at 0, and the cmos bench then gave 32 errors at ss_hot.

**Bias did not start within the simulation.**
With a 0.5 ns supply ramp the first bias cell sat at vgn 0.07 V after 15 ns, because its start-up resistor charged 10.8 pF of decoupling and 21 pF of tail gates.
vgn is now driven by an npn follower from a replica node, the vcas branch runs at 1.75 mA, and a start-up kick injects into the core and vcas until the core draws current, then rests on the rails.
vgn and vcas settle within 1% in 2.5 ns at tt and 4 ns at the slowest corner, and the bias current rose from 1.85 mA to 3.6 mA.

**Duty code read from an unsettled detector.**
From a power-up the detector and the self-heating of the driver pair need about 20 ns, and a 15 ns probe read half the detector gain.
Each duty probe now runs 25 ns and averages the last 2 ns.

Open problems
-------------

**Lane data run aborts.**
The data run stops with "timestep too small" at 16.4 ns at tt and 15.7 ns at ff_cold, with ngspice naming the bench supply of the word buffers.
The start-up run of the same deck reaches 8 ns without trouble, so the abort comes after the first words are launched.
The cause is not found yet.

**clk312 starts late at the slow corners.**
At ss_hot and ss_cold the first clk312 rise comes at 6.4 to 6.5 ns after the supply ramp, so its first period ends after the 8 ns start-up check.

**Driver bench crash at ss_cold.**
ngspice exits with a heap fault (signal 6) after the driver bench's operating points at ss_cold, and the other three corners run.

**Devices over their limits.**
The device-limit bench reads every node after 6 ns of powered, clocked operation.
The driver's lv tails, tap DAC and keeper see 1.4 to 1.6 V and its idle followers Vce 1.6 to 1.7 V.
Stacked nodes of the TSPC flops in ser4 and cdiv4 are pushed 0.1 to 0.2 V beyond the 1.2 V rails by clock coupling, which puts 1.32 to 1.43 V across some devices.
At ff_cold some stage-1 and divider pairs reach Vbc 0.33 V.
