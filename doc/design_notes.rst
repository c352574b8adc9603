Design notes
============

Each note records a circuit or bench that did not work as first drawn, the cause, and the fix that is in the tree now.
Figures are from the schematic at tt unless a corner is named.

Mux tree and dividers
---------------------

**Latch Vbc over the limit.**
The latch and mux loads first gave 300 mV of swing, and the upper pairs, whose bases sit at collector level, reached Vbc 0.315 V.
The lv tails carry about 270 uA at their 0.8 to 0.9 V Vds, 10% above the unit current.
The loads were cut to 1 kohm, so the tree swings about 280 mV.

**Divider Vbc read 0.43 V.**
The first check used the model's internal Vbc, which includes the drop across the collector resistance at 1 mA in an Nx=1 device.
Every bench now takes Vbc from terminal voltages, and the divider's upper pairs are Nx=2.

**Stage 1 over its current budget.**
Twenty-six gates at one 250 uA tail each, with 100 uA followers, drew 12 mA against 8 mA.
The followers were cut to 70 uA (10.4 mA), with no loss of retime margin.

**Stage 2 sampled next to the data edge.**
Stage 1 changes its outputs a divider and a latch delay after the ck2g5 rise, so stage 2 taking its inputs on that same rise had about 70 ps of margin.
Stage 2 takes its clock inverted in the lane and samples on the ck2g5 fall, half a period from the data edges.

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

Final stage and driver
----------------------

**Clock buffer tail in saturation.**
The first stage's emitters follow the vdd - 0.3 V input common mode down to about 0.93 V at ss_cold, so an npn cascode at vcas would see Vbc +0.47 V, and a plain lv tail would reach 1.58 V at ff_cold.
The tail is a plain lv device under a 330 ohm rppd drop, and the duty DAC switches its devices at the gate, because series lv switches cannot work at that node.

**Driver emitters floating when idle.**
With both tails off the main pair's emitters drifted above 1.32 V at ff_cold.
Idle now turns on sinks that hold the predriver outputs at about vdd - 0.85 V, and a 20 uA keeper holds the tail node.

**Final latch Vbc over the limit.**
At 280 mV of swing the latch and mux upper pairs reached Vbc 0.31 to 0.33 V on edge overshoot.
tx_final swings 250 mV on ck5 and 230 mV on dmain and dtap.

**Even/odd drift with self-heating.**
The output pair has a thermal time constant of about 7 ns, and the even/odd figure drifted 2 ps in a run.
The bench starts dmain and dtap balanced, which leaves about 0.7 ps of drift.

**Duty DAC gain 1.22 ps a code.**
Longer DAC devices bring the gain to 1.01 ps a code at tt.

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
