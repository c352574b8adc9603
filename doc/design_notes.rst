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

**Tree bench at an 8 ps largest step.**
At 8 ps the tt run took 16% less CPU than at 6 ps and moved no figure by more than 4 mV or 2 ps, but ff_cold at 105 C stopped with "timestep too small" at 3.12 ns in a stage-2 select follower (``xstage2.xmux1.xselect.xqf_n``).
7 ps ran through there, one step from that failure, so the bench keeps 6 ps.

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
The feedback resistor was cut to 20 kohm, the stages are wider, and the keepers are gone.

**First clk312 rise one ck5 period late at ss_cold.**
The first divider counts erratically while its tails come up with vgn, between about 1.1 and 1.6 ns, and the number of those counts fixes the phase of ck2g5 for the rest of the run.
In copies of the lane's ss_cold data deck run by hand to 9 ns (schematic), comparators with trim units of 0.3/6.5, 0.3/7, 0.3/7.5, 0.3/8 or 0.3/10 um gave the first divider one count more at about 1.2 ns than with 0.3/12 um units, so ck1g25 and every edge after it came 198 ps later and the first clk312 rise at 8.057 ns against 7.859 ns.
cml2cmos gave its first CMOS edge only at 5.79 or 6.01 ns, because the supply ramp lifts both coupling nodes to about 1.6 V through the caps and 20 kohm brought them back to the inverters' trip point only after 4.7 ns, and cdiv4 then needs three edges from its power-up state.
The start-up thus met 8 ns for one power-up phase of the first divider and missed it for the other, which the earlier notes on the seventh trim bit and the threshold reference had seen without a cause (Comparator and strobe, Monitor).
With 16 kohm the coupling nodes reach the trip point a ck1g25 period sooner, and in the same deck with 0.3/7 um trim units clk1g25 starts at 5.22 ns and clk312 at 7.25 ns.
14 and 12 kohm start clk1g25 at 4.43 ns but leave the first clk312 rise at 7.25 ns.
In the CI run of commit 8645134 (schematic) the lane's first clk312 rise came at 5.24, 5.97, 7.25 and 4.85 ns at tt, ss_hot, ss_cold and ff_cold, and the cmos bench held 307 ps of stage-1 setup and 314 ps of hold and ``cmos_lv`` at 1.316 V.

**clk1g25 duty 42%.**
A weak final pmos and a slow fall on the driving stage skewed the clock.
The final stage is 48/12 um and the driving nmos 6 um.
At ss the duty drifted again, and the driving stage is now 14/7 um and the final nmos 24 um.

**Stage 1 sampled on the CMOS data edge.**
ser4 launches on clk1g25, which follows ck1g25 through cml2cmos, so the data reached stage 1 the whole CMOS path delay after the sampling rise: 535 ps at tt, 475 ps at ff_cold and 720 to 806 ps at the slow corners, within 6 ps of the next rise.
cml2cmos then took the second divider's master output (``qm``), which leads ck1g25 by a quarter period (92 to 95 degrees), so the data landed 200 ps earlier.
The path from the divider edge to the c2e output still runs from 388 ps (ff_cold) to 1023 ps (ss_cold), more than one 800 ps bit, so no fixed phase leaves 200 ps on both sides at every corner.
A selector (``phase_sel``) ahead of cml2cmos passes one of the divider's four phases, 200 ps apart, and a probe of the CMOS path at each corner picks the code that puts the c2e edges mid-bit.
The worst margin on the cmos bench is then 299 ps (ss_hot, code 3).

**Selector loads on the divider.**
Each of the four divider outputs feeds two npn bases through an identical 75 fF capacitor, biased 0.15 V under vdd through 20 kohm, so the divider sees the same load whichever code is set.

**Selector tails on drop resistors.**
rppd drops in place of the vcas cascodes were tried to take vcas out of the clock path.
An idle pair carries no current, so its drop was zero and the tail drain followed the emitter to 1.76 V at tt.
The cascodes are back, and they hold every idle tail drain under vcas.

**Bench figure read as an error.**
The project's ngspice runner treats a line that starts with "error" as a failure, so the cmos bench's ``errors = 0`` voided every run.
The figure is ``bit_errors``.

**TSPC nodes over the lv limit.**
Clock coupling pushed the floating stacked nodes of the TSPC flops in ser4 and cdiv4 0.23 to 0.29 V past the rails, which put up to 1.54 V across lv devices at ff_cold.
The flops are static master-slave flops of pass gates and inverters with clocked keepers, so no node floats and no gate has a stack.
A first static version was dropped before the phase select existed, because its path was 777 to 1161 ps at ss_hot; the selector now absorbs that spread.

**Pass-gate kicks past the rails.**
A pass gate that turns off at a rail injects charge from one half only, and a small inverter behind a fast edge bumps past the rail, so lightly loaded nodes moved 85 to 115 mV beyond the rails at ff_cold.
The local clock comes from an inverter and a pass gate matched to its delay, with slower edges, and MIM capacitors sit on the nodes behind fast edges.
The worst lv figure is 1.315 V at ff_cold.

**Slave lost bits at ss_cold.**
clk1g25 is high for only about 300 ps at ss_cold, and a keeper that carried a capacitor still held the old bit when the clock fell and wrote it back.
The keepers are minimum devices without capacitors and the slave path is wider.

**Load window closed too late at ss_cold.**
With load as clk312 and the phase flop, it fell after the cdiv4 delay (about 500 ps) and two gates, and the next shift took the old bit.
A second flop closes the window one flop delay after the capture, and the window is a pass gate with a pull-down, since a NAND and a NOR left their stack nodes at -0.24 and 1.45 V after power-up.

**First word lost after a late clock start.**
At ss_cold clk1g25 starts only at 5.7 ns, and both window flops powered up high, so the first window never opened.
The late flop's holding capacitor goes to vdd_lv, so it powers up low.

**Word buffer dip.**
The kit buffer that stands for the logic dips 77 mV under ground on its rising edge, which put 1.34 V across a select pmos at ff_cold in a reduced bench.
A 6 fF MIM capacitor sits on every d pin.

**Phase probe counted a late first edge.**
At ss_cold the first c2e edge after the first load came 30 ps later than the rest, because it follows the long idle run from power-up, and a probe counting from one period after the first clk312 fall lost 31 ps of margin.
The probe counts from two clk1g25 periods after that fall and stops at 10.4 ns, and no code's setup or hold moved by more than 1 ps against the old 13.4 ns probe at tt and ss_cold.
A 10 ps largest step, which would have saved 45%, stopped with "timestep too small" in a stage-1 latch at ff_cold 105 C under trap and gear, KLU and SPARSE alike, so the probe and the cmos bench keep 5 ps.

**cmos bench CPU.**
At tt the bench deck takes 4122 time points over 20.4 ns, about one for every 5 ps of its largest step, and 328 CPU s under gear.
Trap took 341 s, and a 10 ps largest step 314 s, because the truncation error then rejected 826 points.
A phase probe at 8 ps stopped with "timestep too small" at 1 ns at ff_cold 105 C, in the first divider's follower.
The probe (152 CPU s at tt) and the deck keep 5 ps, so the bench still takes about 8 CPU minutes a case.

**Words launched late on the cmos bench.**
The bench's XSPICE word register read clk312 through a bridge with the default 1 ns delay, so its words changed about 1.2 ns after the clk312 rise where the lane's change 300 ps after it.
The bridge has 1 ps delays and the register launches 300 ps after the rise.

**Leaner serialiser.**
A ser4 that sends bits 0 to 2 straight from the held word through a pass-gate mux on cdiv4's counter bits, with one flop for bit 3 and one output flop, has 52 MOSFETs against 123 and cut the lane's device evaluation by 28%.
It held every cmos row at tt, ss_cold and ff_cold, but one-hot selects decoded once in cdiv4 rose too late at ss_cold, the counter-driven mux lost bits at ss_cold until the flops sampled two inverter delays late, and its flops still reached 1.324 to 1.333 V at ss_cold_high.
The tree keeps the shift-register serialiser.

**No fixed stage-1 phase.**
A fixed phase would leave nothing to train, so every piece of the path was measured first.
The table gives the cmos bench at the code that the probe picked (schematic, ``signoff sim signoff/hoaser.toml cmos`` at each corner and at ff_cold with ``--at temp=105``), in ps.
Each piece runs from the crossing that drives it (select from the chosen divider output, cml2cmos from the select output to the clk1g25 rise, ser4 from that rise to q, c2e from q to the lane), with the largest in parentheses.
The edges are the c2e data transitions after the stage-1 sampling rise at code 0, from the same run's probe.

================= ==== ====== ======== ========= ========= =========== ========== ============
case              code select cml2cmos ser4      c2e       path        edges      setup / hold
================= ==== ====== ======== ========= ========= =========== ========== ============
tt                0    13     285      212 (239) 74 (77)   560 to 610  345 to 396 403 / 349
ss_hot            3    16     432      309 (345) 105 (109) 823 to 901  599 to 683 299 / 423
ss_cold           2    16     530      331 (358) 109 (121) 931 to 1023 738 to 803 393 / 316
ff_cold           1    11     190      151 (174) 54 (56)   388 to 426  177 to 211 374 / 389
ff_cold at 105 C  1    11     181      153 (177) 60 (64)   389 to 426  176 to 211 374 / 389
================= ==== ====== ======== ========= ========= =========== ========== ============

One phase leaves 200 ps on both sides only if every edge of every case falls within 400 ps of the 800 ps bit, and the edges span 627 ps.
The fast corners do not move with temperature, and the slow ones move by 120 to 140 ps.
Each CMOS piece of the path is 2.0 to 2.8 times slower at ss_cold than at ff_cold, and the path has nine gate stages (four in cml2cmos, three in ser4 and two in c2e).
The span shrinks with the delay, so the CMOS part would have to lose about 40% of its delay at every corner before a fixed phase could fit.
Three attempts were run:

- Bit 0's slave in ser4 opened on the clk1g25 pin, one gate ahead of the local clock, and the last two stages of cml2cmos were skewed for the clk1g25 rise (drive 10/10 um, last stage 72/16 um). The span fell to 560 ps (126 to 686 ps), but the slave nmos, which turns on an inverter delay before its pmos, kicked bit0_slave to 1.327 V at ff_cold. With 3.5 fF on that node the lv figure was 1.319 V and the span 593 ps (144 to 737 ps), and clk312 started 0.8 ns later at ss_cold, so the lane's first clk312 rise came at 8.013 ns against 8 ns.
- A three-stage cml2cmos behind a select with 0.5 V of swing (bases 0.45 V under vdd, 1 kohm loads) still took 183 ps at ff_cold, and its clk1g25 at ss_cold reached only 0.92 V and was high for about 280 ps.
- A three-stage cml2cmos with a 10/5 um first stage and 125 fF of coupling gave a clk1g25 that reached 0.77 V at ss_cold, so cdiv4 never counted.

All three ran on a deck of the front end alone, and the first also on the cmos bench and in the lane.
The tree keeps the path of the table, the phase select and the probe at each corner.
A fixed code still loses margin with temperature at ss: ss_hot's code 3 leaves 183 ps of setup at ss_cold, and ss_cold's code 2 leaves 199 ps of hold at ss_hot (probe tables of the same runs).
The logic has no observable of the c2e edges and the select does not switch glitch-free for clk312, so the code is set by the probe and is not trained by the logic.
The cmos rows at ff_cold with 2.625 V and 105 C hold the margin where no locked corner runs.

**A trained phase with quarter-period steps.**
Whether a code trained by the logic on the present phases could hold the row over temperature was worked out from the figures above, and neither an observable nor a glitch-free switch was drawn.
At ss the c2e edges move 116 to 117 ps later from 105 C to -40 C (code 3 setup 299 to 183 ps, code 2 hold 316 to 199 ps), and at one temperature they spread over 65 to 84 ps.
A code trained at one end must keep the edges 200 ps from both sampling rises at the other end, so the training has to centre the edges in the 800 ps bit to within 41 ps (200 ps less the 117 ps of drift and half of the 84 ps spread).
With four codes 200 ps apart the best code can sit up to 100 ps from the centre, and at ss both candidates sit about 100 ps off, which is why each end's code misses at the other end.
Eight codes 100 ps apart still leave up to 50 ps, and so about 190 ps of margin at worst.
The row can be held only with steps of about 80 ps or less (an interpolated phase, with an early/late flag at the bit's centre), or with a CMOS path that moves under about 60 ps with temperature.
Both are new blocks, and ``stage1_phase`` stays in ``signoff/pending``.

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
The units take their gate from a diode of equal units fed a fixed share of the tail units, which holds the gain to the tails at every corner.
Thirty extra units on one side then put the 45/55 correction between code -3 and +1, which centred the DAC on the bench clock's own error (see the seven-bit DAC below).

**Duty DAC gain spread.**
With 14 uA units the gain ran from 1.23 ps a code at ss_hot to 2.02 ps at ff_cold (temperature, process and the clock amplitude through the rppd termination each add to it).
The units are 10 uA, so the largest step is 1.59 ps at ff_cold.

**DAC reference in triode.**
The reference mirror's diode left the reference unit at 0.18 V at ss_bcs_cold, which cost up to 25% of the DAC current.
The pmos devices are four times wider.

**Clock input pair Vbc 0.32 V.**
At the top code the DAC current pulled the first stage down while the input peaked (ss_cold).
The first-stage loads were cut to 134 ohm, and later to 105 ohm for the seven-bit DAC.

**Retiming swing on the bias cell.**
The unit tails carry about 1.2 mA at their drain voltage, which gave 0.28 V of swing.
The latch loads are 190 ohm and the main mux loads 127 ohm, so dmain swings 0.20 to 0.24 V and the predriver 0.29 to 0.36 V.

**Duty DAC reference settled for 25 ns.**
After power-up vdac rose from 0.32 V at 3 ns to 0.48 V at 23 ns at tt, still moving 1 mV every 2 ns, and even minus odd followed it from +13.7 to -17.4 ps at code -16, so the lane's duty probes never settled.
The twelve-unit diode on 125 uA had too little transconductance for the gates of the 94 units that are always on, and each bit's gates charged through one pass gate.
The diode became 96 units on 1 mA (still about 10 uA a unit) with one pass gate per unit, and vdac settled with about 1 ns at ss_hot, for 1.6 mA more from vdd_lv.

**Input pair self-heating.**
The code moves DAC current from one side of the clock input pair to the other, and at Nx=1 the thermal resistance is about 11 kK/W, so heating moved even minus odd by 0.45 ps after 11 ns.
The pair is Nx=4, which cuts that to about 0.06 ps.
What is left between the windows at 11 and 13 ns grows with the even minus odd at the code that runs (see the settling at the lane's probes below).

**Duty DAC centred on the bench clock.**
The 31 balance units put the correction of the lane's 45/55 clock near code 0, so the DAC was centred on that clock's own error and not on a 50/50 clock.
With the clock of the other sign (``duty_in=0.45`` on the final bench) even minus odd read +41 ps at code 0 at tt and +38 ps at ss_cold.
At tt the zero lay at code +30.3 of 31 with 0.9 ps left at the top code, where the input pair reached Vbc 0.301 V, and at ss_cold +2.3 ps remained at code 31, so the bench stopped and the loop would have ended on its rail.
The DAC has seven bits now (two's complement, -64 to +63), the sign bit steering 64 units a side, and one unit on the n side evens the two sides at code 0, so code 0 leaves a 50/50 clock as it is.
On the final bench with held supplies a 45/55 clock is 19.5 to 22.2 ps of even minus odd away from 50/50, its zero lies at code -15.2 to -18.8 for the lane's clock and +15.2 to +19.0 for the other sign, and the end codes reach 48 to 118 ps past it.

**Six bits or seven.**
A six-bit DAC centred on 50/50 must reach 20 ps past a 20.8 ps correction in 31 codes at ss_cold, which takes 1.32 ps a code there against the 1.10 ps of the 10 uA unit.
The gain moves alike at every corner (1.10 ps a code at ss_cold, 1.16 at ss_hot, 1.30 at tt and 1.48 at ff_cold on average over the range), so the walk's step at ff_cold would grow from 1.59 to about 1.9 ps against the 2 ps of ``duty_step``.
The seventh bit keeps the 10 uA unit, with steps of 1.12 to 1.59 ps and at least 48 ps to spare at every corner for either sign.

**Clock input pair Vbc at the end codes.**
With the 128 units of the seven-bit DAC on the old first stage (four tail units and 134 ohm loads) the stage carried 3.33 mA, and near the clock's peak the heavy side took nearly all of it.
The input pair reached Vbc 0.283 V at code 0 and 0.300 V at code -64 with the clock of the other sign at tt.
Three tail units and 115 ohm loads held Vbc to 0.230 to 0.257 V over the corners, but at an end code the light side then carried 0.76 mA, and its tail node rose to 1.367 V at ff, 105 C and 2.625 V.
The tails are four units again and the loads 105 ohm.
Vbc is now 0.231 to 0.255 V over the corners with either clock sign, at ff, 105 C and 2.625 V it is 0.243 V with no lv device over 1.265 V, and the gain is 4% lower than with three units.

**DAC reference for 128 units.**
The seven-bit DAC keeps 128 unit gates on vdac at every code, against 94.
The diode is 144 units on six tail units (1.5 mA, about 10 uA a unit as before), which gives each gate it drives a little more transconductance than 96 units gave 94.
A deck of tx_final and the bias cell alone at ss_hot and code 0, from a 0.5 ns supply ramp, put vdac 7.1 mV under its final level at 6 ns and 0.13 mV under it at 10 ns, against 7.5 mV and 0.28 mV with the 96-unit diode.
In the final bench's power-up runs vdac is 0.2 to 7.8 mV from its 15.3 ns level at 6 ns (the most at ss_hot) and within 0.53 mV of it at 10 ns at every corner.

**Duty probes of the lane.**
Probes half way to each end (-32 and 31) would put the lane's zero 17 codes from one and 46 from the other.
In the final bench's power-up runs at tt (three tail units and 115 ohm loads) the straight line through those two codes crossed zero at -15.7, while at code -15 the pad's even minus odd was already -0.28 ps, because the gain below the zero is about 4% lower than above it.
A gain that rises by 3% between the lane's two probe spans as the lane heats would move that zero by another 0.4 code, and the lane's check at the found code fails past one code.
The probes are at -22 and 21, just outside the zeros of either sign at every corner, where the same two errors come to about 0.15 code each.
In the lane at tt they put the zero at -15.94, and the check at code -16 read -15.88.

**Settling at the lane's probes.**
Between 11 and 13 ns after power-up even minus odd at the pad grows by 0.6 to 0.8% of itself at the probe codes at every corner, because whichever pair conducts longer heats more and so conducts longer still.
At tt and code 19 (-40 ps at the pad, with three tail units and 115 ohm loads) the first stage adds 0.03 ps of that drift, the second-stage buffer 0.08 ps, the latches and main mux 0.05 ps and the driver 0.09 ps (a copy of the final bench's power-up run that takes the same change at each stage).
Both probes drift in proportion, so the lane's zero does not move with it (0.02 code over the last 2 ns of the lane's probes at tt), but the row ``final_settle`` reads the probe farther from the zero.
With the DAC centred on 50/50 that probe sits 38 to 44 ps from the lane's zero, where -16 and 15 sat 18 ps from it, so the row reads 0.25 to 0.31 ps against 0.10 to 0.16 ps before.

**Held-supply operating point with the larger diode.**
The final bench's operating point with held supplies failed at tt once the diode had 96 units.
A nodeset for vgn, vcas and vdac carries it, and is zero in the runs that ramp the supplies.

**Final bench power-up at ss_cold_high.**
The final bench's power-up run stopped with "timestep too small" at 350 ps at ss_cold_high, in the a-side input stage, because its data sources held their full levels from t = 0 while vdd ramped from zero.
The data sources and the clock's common mode ramp with the supplies.

**Final bench sign and gain against the lane.**
The final bench's clock had ck5in_p high for 45% of a period where the lane's is high for 55%, and it ran on an ideal bias, so it corrected at code +24 where the lane needed -25.
The bench uses the lane's clock source and the bias cell.

**Final bench operating points.**
Each run that starts from an operating point spent about 2400 Newton iterations on it at tt, more than a third of the run, because the direct attempt failed on a NaN in the VBIC temperature limit and only gmin stepping converged.
The tt operating point of every node is a nodeset, scaled to zero in the runs that ramp the supplies (unscaled, it stopped them at the bias), and Newton now converges in 33 iterations at tt.
KLU aborted that operating point with "out of memory", so the bench stays on SPARSE.
The three power-up runs that ``final_settle`` needs are more than half the bench's CPU, and a 5 ps step there moves the figure by 0.012 ps, so they keep 4 ps.

**Final bench with both clock signs.**
The final bench runs once with the lane's clock and once with ``duty_in=0.45``, and the rows whose names end in ``_swapped`` read the second run.
That run leaves out the three power-up runs, whose drift scales with even minus odd and so only changes sign with the clock, and the data run, which runs at the chosen code, where the clock is corrected whatever its sign.
On a loaded machine it took 91 to 227 CPU s a corner against 293 to 383 s for the run with the lane's clock, the most at ss_hot, where every operating point goes through gmin stepping.

**Final bench CPU.**
The duty and data runs take a 4 ps largest step in place of 2 ps, and the power-up runs 8 ps in place of 4 ps.
At tt the duty runs then moved even minus odd by at most 0.25 ps (code -64, of 106 ps) and by 0.002 ps at the codes around the zero.
At code 21 and tt the power-up change from 11 to 13 ns read 0.258 ps at a 2 ps largest step, 0.274 ps at 4 ps, 0.252 ps at 6 ps and 0.251 ps at 8 ps, so 8 ps is as close to the 2 ps figure as 4 ps was.
Over the four corners (``signoff sim`` of the final bench, schematic) ``final_settle`` read 0.251, 0.305, 0.265 and 0.256 ps at tt, ss_hot, ss_cold and ff_cold, against 0.274, 0.314, 0.245 and 0.280 ps at the old steps, and every other row held, with ``detector_zero`` moved by at most 0.16 ps and ``duty_step`` by at most 0.04 ps.
At ss_hot the bench took 569 CPU s against 666 s, because each of its 13 operating points still goes through gmin stepping, which takes 13 of the 23 CPU s of a duty run there.
Nodesets scaled with vdd, 300 direct iterations and three gmin steps did not avoid it.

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
Two dummy transistors cancel the kick, and the slave opens about 30 ps after the master closes (see below).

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

**Trim short of the offset at ss_hot.**
The comparator bench first ran its fixed-seed samples at tt alone.
Run at ss_hot with the logic's trim search (row ``comp_offset_hot``, ``signoff sim signoff/hoaser.toml comp --corner ss_hot --samples 20 --at part=2``, schematic), the cell with 0.3/12 um trim units and 1.5 mV a code left sample 12 at code +31 with its decision unchanged there, which the sequencer reports as a trim failure, and its offset at that code lay beyond the bench's 9.6 mV window; the other 19 samples trimmed.
The untrimmed offset grows with temperature while the trim's reach does not.
From each sample's trim code and the DC step, its sigma is about 19.9 mV over the 20 samples at ss_hot and 11.4 mV over 16 samples at ss_cold, against 14.7 mV at tt, and sample 12, which the 0.3/7 um units below trim at code +17 at tt, needs code +25 at ss_hot.
In a DC deck of the bias cell and the comparator with its strobe held, run by hand, code +31 reached 43.6 mV at ss_hot, 47.5 mV at tt, 49.3 mV at ss_cold and 51.5 mV at ff_cold.
The trim units are now 0.3/7 um, about 1.5 uA each, so a code moves the trip by about 2.5 mV at tt.
In the same DC deck code +31 reaches 68.5 mV at ss_hot, 76.8 mV at tt, 77.1 mV at ss_cold and 84.6 mV at ff_cold, and code -32 1.8 to 2.6 mV more.
The trim search keeps the highest code whose decision is high, so it can leave a whole step, and the step from code 0 to +1 is 2.41 mV at ss_hot and 2.77 mV at ff_cold, under the 3 mV that the even/odd budget leaves to comp0's trimmed offset.
Units of 0.3/6 um reached 77.6 mV at ss_hot but stepped by 3.19 mV at ff_cold, and 0.3/7.5 um reached 64.8 mV at ss_hot.
On the comparator bench (schematic) the 20 samples now trim to codes -7 to +17 at tt, -10 to +25 at ss_hot, -5 to +13 at ss_cold and -4 to +11 at ff_cold, and leave at most 3.2 mV (sample 19 at tt, at code -7, where the DAC's own mismatch adds to the step), 2.9, 2.5 and 2.3 mV at either common mode (``signoff sim signoff/hoaser.toml comp --samples 20`` for tt and ss_hot, and ``--corner ss_cold,ff_cold --samples 20 --at part=2``).
The larger trim currents also move the trimmed offset more between the two common modes, by up to -1.2 mV at tt, which ``comp_shift_samples`` holds to 1.5 mV, and up to -1.8 mV in sample 5 at ss_hot, where no row bounds it.
The shorter units put 132 um\ :sup:`2` of gate on vgn in each comparator against 227 um\ :sup:`2`, which moved the lane's start-up at ss_cold (CMOS front end, First clk312 rise one ck5 period late at ss_cold).

**Trim covers 4.8 sigma of the untrimmed offset (unmet).**
With 1.5 mV a code the 20 fixed-seed samples at tt trimmed to codes from -10 to +28 of -32 to +31, and their untrimmed offset has a sigma of 14.7 mV and a mean 4.7 mV toward the +31 end, against a trim span of 91.5 to 97.5 mV.
The comparator bench (``signoff sim signoff/hoaser.toml comp --samples 20``) measures the offset that codes +31 and -32 leave in each sample, and its sigma over its mean was 0.34 at +31 and 0.28 at -32 (3.0 and 3.6 sigma of coverage), against at most 0.2 (``comp_trim_sigma`` and ``comp_trim_sigma_bottom``).
At 2.5 mV a code (Trim short of the offset at ss_hot) the span is 151 to 160 mV and the same figures read 0.208 and 0.176 (4.8 and 5.7 sigma, ``signoff sim signoff/hoaser.toml comp --corner tt --samples 20 --at part=0``, schematic), so the top end still misses its row.
A larger step would put the whole step that the trim search can leave over comp0's 3 mV at ff_cold.
The kit gives every npn13G2 instance the same 10% spread of emitter area whatever its Nx, about 2.6 mV of Vbe, and the followers and the master's data pair reach the input through the preamp's gain of 0.38.
A DC sweep of the master's input over 30 seeds put 17.7 mV of sigma there, 4.2 mV of it from the preamp.
More preamp gain does not fit.
The pair must stay linear over the threshold DAC's 400 mV, so the tail current times the degenerated emitter resistance is at least 0.47 V, and the collector that carries the whole tail and the whole DAC then falls 0.87 V times the gain below vdd.
At 0.38 that is already 0.34 V, and the DC operating point at each corner puts the input pair at Vbc 0.23 to 0.25 V with the pads 300 mV either side of the lowest operating common mode.
A seventh trim bit at the same step (-64 to +63, the sign bit on 64 units into the other collector, as in the threshold DAC) met both rows on the 20 samples: 0.162 and 0.158, 6.2 and 6.3 sigma, with every other comp row held at the four corners (``signoff sim -j 6 signoff/hoaser.toml comp --samples 20``, schematic), and the lane at tt carried PRBS7 with both comparator checks met.
But in the lane at ss_cold the first clk312 rise came at 8.258 ns against 8 (row ``startup``), and at ss_hot 0.4 ns later than before.
A 9 ns data run with the six-bit cell and the same cells otherwise gave 7.861 ns, and one with the seven-bit cell at the six-bit code gave 8.255 ns, so the duty code was not the cause.
The second divider settles on its ck1g25 edges one or two ck2g5 half-periods later, and cdiv4 follows.
With the units at 0.2/8 um instead of 0.3/12 um (the same current within 10% over the corners, less gate area on vgn than the six-bit trim) the rise came at 8.059 ns.
The cause is the first divider's count during the power-up (CMOS front end, First clk312 rise one ck5 period late at ss_cold), and the tree keeps the six-bit trim.
Four Nx=1 units a side for the input pair, the followers and the master's data pair let the kit average their spreads, and the DC sweep then gave 8.3 mV, but the comparator bench still found a sigma of 12 mV over 18 samples (3.9 sigma at +31, in a run whose trim search also went without the settling strobe of the note below), while the aperture at ff_cold moved from -37 to -51 ps and the highest lv node rose from 1.275 to 1.301 V.
The cell therefore keeps its single devices.

**Comparator bench CPU.**
The two searches at the ends of the trim range add six strobes to each sample, each in a 12 mV window about the trimmed point moved by 1.5 mV a code, with 3 mV bins.
The first sample then takes 127 s of CPU against 104 s before, run back to back, the 20 samples took 106 to 132 s each in one loaded run, the corners run the same transient as before, and none of three ways to win the difference back held.
KLU took 11% less CPU on one sample but could not find the operating point of another (singular matrix, then gmin and source stepping failed).
A largest step of 8 ps stopped with "timestep too small" in a strobe cell npn at 3.75 ns.
Without the strobe that lets the DACs settle after each code of the trim search, six strobes a run were saved, but in one of 18 samples of the four-unit cell an unsettled code turned a decision and the search ended one code off, at a trimmed offset of 2.2 mV.
No row reads the threshold DAC's steps or range, so the corners run only the trim, offset and shift searches ahead of the aperture and the device voltages, which takes 15 decisions and three settling strobes out of each corner run.
A larger step was tried again on the present cells.
At 8 ps the corner at tt took 29% less CPU and moved the aperture by 0.7 ps, but with a reltol of 1e-3 as well it stopped with "timestep too small" in a comparator npn at 31 ns, and at 8 ps alone sample 16 stopped in the bias core at 1.35 ns.
At 6 ps the first 14 samples and sample 16 ran, for about a sixth less CPU, but sample 5's offset shift read 1.65 mV against 1.50 mV at 4 and 8 ps, one bin of its search, so ``comp_shift_samples`` turned on the step, and the bench keeps 4 ps.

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

**Strobe sampled 0.2 to 0.35 UI early.**
The strobe rose one latch and one gate after the ck5 rise, while the pad's bits start after the final mux and three driver stages, so it sat 14 to 27 ps after a bit edge.
An output stage behind the gate alone moved it only 6 ps at ff_cold, because the gate, relieved of the comparator's input and route, got faster by almost as much.
The gate runs on 100 uA into 2.2 kohm and drives an output stage of its own, which puts the strobe within 0.14 UI of the bit centre at every corner in the lane's duty decks.
The strobe's peak falls to 153 mVppd at ss_hot, and the comparator still steers fully at every corner and in every sample.

**Comparator passed the next bit through its slave.**
With the strobe's crossing at the pad's bit centre, comp1 still decided the bit that followed in one of two decisions at tt and ff_cold.
The slave's clock was delayed about 30 ps on both edges, so the slave closed 30 ps after the master reopened, and the decision followed pad steps up to 57 ps (tt) and 77 ps (ff_cold) after the strobe's crossing, while at ss_hot a rising step never flipped it.
The slave is clocked from a slow follower of strobe_n against the strobe's common mode taken one Vbe down, so it opens about 30 ps after the master closes and closes as the master reopens, and rising and falling steps now give the same aperture within 0.7 ps.

**Sampling instant ahead of the strobe.**
The master decides on the pad as it was 37 to 65 ps before the strobe's crossing (the preamp and follower delay, and the master closing ahead of the zero crossing), which the comparator bench measures as ``aperture_ps`` with a bisected pad step.
Three delay stages with MIM capacitors on their loads sit between the strobe's gate and its output stage and move the strobe 33 to 56 ps later.
A single stage moved the strobe only 3 to 6 ps, because it sharpened the output stage's input by nearly as much as it delayed it.
The strobe cell draws 3.2 to 3.6 mA, against 2.4 mA before.

**Comparator outputs with no capture edge.**
With strobe_en on d0 of every other word, both comparator outputs changed 46 to 274 ps before the next clk312 rise (46 ps at ss_cold), and no clk312 edge was defined to capture them.
strobe_en now rides lane 8 input d2 of every word, two ck1g25 periods later, which keeps the strobe's ck5 phase and puts the output changes near the middle of a clk312 period.
The logic captures both comparators on the second clk312 rise after the rise that launches the word (see the block ports), and the lane reads them there.
In the lane bench's runs at the four corners (schematic) the worst setup to that edge is 1.64 ns (ss_cold) and the worst hold 1.29 ns (ff_cold), and decisions at 1 mV of each sign move the output 0.25 ns (ff_cold) to 0.54 ns (ss_hot) after the strobe's crossing.

**comp0's tail on a rising detector.**
The limits bench read the active lane at 6 ns from power-up, while the duty detector was still charging, and found comp0's tail at Vbc 0.325 to 0.530 V.
Settled, the tail is at 0.143 V at tt, and the comparator bench checks it at the detector's level with the top tap code, vdd - 0.47 V (0.275 V at ss_cold).
The limits bench holds the driver idle from power-up, as the bring-up does, and reads the active lane after release.

**Strobe gave a spurious first pulse at ss_cold.**
The latches' power-up state let one pulse through before the first enable.
The bench counts pulses after 600 ps, and the lane counts only strobes inside the compared window.

**Detector and strobe benches loaded by an early comparator.**
The detector bench carried a hand copy of comp0's preamp as first drawn (split npn tails on vcas) and the strobe bench a follower and two bases for the comparator's strobe input, while the cell had since moved to one tail on vdd_lv and 1.4 kohm emitters.
Both benches now instantiate the comparator cell, with its strobe held and its codes at zero on the detector and its inputs at the idle pad level on the strobe.
Every detector and strobe row held at the four corners (``signoff sim`` of each, schematic): ripple 0.34 to 0.77 mV, gain 1.491 to 1.499 mV/ps, settling 10.7 to 15.1 ns, one pulse a word, strobe Vbc 0.248 to 0.267 V and Vce 1.18 to 1.32 V.

**Detector and strobe bench CPU.**
The detector bench ran 40 ns at a 4 ps largest step, while its output is within 1 mV of its end value after 10.7 to 15.1 ns.
It now runs 24 ns at 8 ps and reads its end values over the last 2 ns, for 75 CPU s at ss_hot against 166 s.
The ripple, read over the last 4 ns, then includes the last of the settling and reads 0.44 to 0.77 mV over the corners against 0.34 to 0.77 mV, while the gain (1.491 to 1.499 mV/ps) and the settling (10.7 to 14.9 ns) move by under 0.0003 mV/ps and 0.2 ns (``signoff sim`` at the four corners, schematic).
The strobe bench runs at a 4 ps largest step in place of 2 ps, which moves the delay at tt by 0.9 ps and the device voltages by under 1 mV, and its rows read the same at the four corners: one pulse a word, Vbc 0.248 to 0.267 V and Vce 1.18 to 1.32 V, in 121 CPU s for the four.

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

**Bias start-up at a long largest step.**
With a 20 ns largest step the 2 us slow-ramp runs at 105 C stopped with "timestep too small" 52 to 92 ns into the ramp, where xq1a turns on.
The slow ramp runs at a 5 ns largest step, for the same CPU as 10 ns.

**Planted mirror fault.**
``tests/faults/bias_mirror_copy.patch`` gives the q1 mirror leg (xp0) the four units of p1, as a copied line would, so q1 carries the whole p1 current.
``bias_ir`` then reads 11.7% at tt, 13.4% at ss_hot, 6.9% at ss_cold and 9.9% at ff_cold against 0.01, -1.16, -2.39 and 0.85% on the cell as drawn (``signoff sim`` of the bias bench on a patched copy and on the tree, schematic), so the row misses at every corner.
With the fault the 105 C run at tt stops with "timestep too small" in the kick npn (xqk), a run that the fault entry leaves out, since it reruns ``bias_ir`` alone.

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

**Base resistance of the vcas cascodes.**
The limits bench first solved the network out of a base with every collector held still, and read 25.5 kohm for the strobe cascodes on vcas at ff_cold and 105 C.
The bias cell holds vcas through the collector of its shunt npn, so the network now keeps every collector's gm, and vcas reads 30 ohm there.

**Transistor currents in the limits run.**
The limits bench saves the collector and base current of every npn13G2, which leaves the run's steps and node voltages exactly as they were.
Pausing the run at the release to print the currents instead moved its steps (1220 points against 1216 at tt) and spent about 10 CPU s outside the transient.
Each print from the run's plot also cost about 9 ms, because ngspice searches its 13,700 vectors first, so the resistor values are printed from the plot of constants.

**Duty probes.**
The lane first found its duty code on transistors, with two detector probes in one run and a check run at the code found, which took 7.4 to 9.1 CPU minutes a corner.
From power-up the duty DAC's reference took more than 25 ns to settle, so the probes ran to 33.4 ns and took their zero from two 2 ns spans that had to agree within a quarter code.
A probe that ended on an edge of the strobe-enable source stopped with "timestep too small" at ss_hot, and at ss_cold the first probe stopped in comp0's tail npn at the end of a strobe-lane edge until the probes ran at a 3 ps largest step with gear.
The probes are gone, and the lane runs at the code that the logic finds on the model (below).

**Held sources at full level from t = 0.**
The duty probes held tx_final's data inputs at vdd and vdd - 0.3 V from t = 0, so the retiming latches' inputs forward-biased their collectors while vdd was near zero, and ff_cold stopped at 0.1 ps once the DAC reference had grown.
Held data and the strobe-enable trapezoids of the shared deck pieces ramp with the supplies, as the clock's common mode does.

**Start-up check stricter than its row.**
The lane refused a run whose second clk312 rise came after 8 ns, while the row startup bounds only the first rise, so ss_hot and ss_cold stopped with every bit carried (first rise at 5.7 and 6.0 ns).
The lane only requires clk312 to run at its period, and the row judges the start.

**comp1's sampling instant typed in from the comparator bench.**
The lane added the comparator bench's aperture at each corner to comp1's strobe crossing, and comp1_check rested on two decisions while comp1's output changed once in the whole run, so a sampler one bit early or late passed in a quarter of strobe positions.
After its data run the lane now runs a sampler deck: the bias cell, a strobe cell and a comparator, with the strobe cell fed the data run's own ck5, ck2g5 and strobe-lane waveforms in slots of two strobe-lane bits around comp1's last whole strobe.
The deck decides six isolated bits of the recorded pad, searches the comparator's trip level, decides 1 mV on either side of it, and bisects the flip instant with pad steps of the pad's own swing, common mode and edge, rising and falling in turn.
comp1's sampling instant is each data-run strobe crossing plus that flip instant, and comp1_check rests on the data run's decisions read at the capture edge and the six sampler decisions, of which a sampler one bit early or late misses every one.
In the lane bench's runs (schematic) the flip instant lies 37.4 ps (ff_cold) to 61.9 ps (ss_hot) before the strobe's crossing, rising and falling steps agree within 2.1 ps, and comp1 samples 0.03 UI (tt) to 0.18 UI (ff_cold) from the bit centre with 10 decisions and no error at every corner.
With comp0's five slots (below) the deck costs 99 to 168 CPU s a corner on a loaded machine.

**Recorded waveforms on PWL sources.**
Played on PWL voltage sources, the recorded points broke the time step every few picoseconds, and the first 12 ns of the sampler deck took 11820 points and 110 CPU s at tt.
On B sources with ``pwl(time, ...)`` the same 12 ns took 2019 points and 25 s, and the deck keeps them.
A 10 ps largest step stopped the deck with "timestep too small" in comp1's level-shift npn at tt, so it runs at 6 ps.

**Sampler strobe lane from power-up.**
Stage 1 held the strobe lane high from 1.0 to 4.9 ns after power-up at tt, until ser4 first loaded, so the recorded strobe lane could not open the sampler deck's slots soon after bias_ok.
Held at its idle level from time zero instead, it stopped ss_cold at 0.4 fs with "timestep too small" in the strobe cell's first latch, as the held data of the duty probes once did.
The sampler's strobe lane now ramps with the supplies to its idle level and holds it until the slots, which start on the ck2g5 phase of the replayed window once bias_ok has risen.

**Comparator trip level moves with the decisions before it.**
1 mV of either sign about zero gave three highs at tt with the trim at code 0, so the sampler searches the trip level before its 1 mV decisions.
At tt a search over +-25.6 mV put the trip at -1.0 mV and one over +-12.8 mV at -0.2 mV on the same strobe and pad, so the trip that a search finds moves by up to 0.8 mV with the decisions before it (the cause was not run down), and the 1 mV decisions are set about the trip of the search just before them.

**Codes from the logic on the model.**
The lane characterises the model's blocks at its own corner (the driver, duty DAC, detector and comparator groups of the characterisation decks), trains the logic on the model with its own tap code and the probe's stage-1 phase in the registers, and runs its data run at the trim0, trim1 and duty codes that the logic found.
comp1 stays at threshold code 0, where comp1_check judges it.
The stage-1 phase is still picked by the phase probe, because the logic has no observable of the c2e edges and phase_sel does not switch glitch-free for clk312 (``stage1_phase`` in ``signoff/pending``).
The lane stops if the logic fails its bring-up or reports another tap code than the lane's.
In the first trial runs the logic ended at tap code 0 where 5 had been written, because the harness wrote its registers while the register block was still in reset (Logic, below).
The first whole lane runs at tt and ss_cold then stopped in the training, because the model's comp1 needs the threshold step and comp1's sampling phase, which no block deck gives.
The lane then ran the monitor bench's measurement in its own run folder after the block decks, as the model bench does, which cost 1.5 to 2.3 CPU minutes a corner.
Bring-up reads comp1 only while the driver idles, with the threshold at code 0, where neither figure moves a decision, so the lane now trains on the model's bring-up plant (``BringupPlant``), as the duty bench does, and runs no monitor deck.
The lane bench's runs with the monitor deck (schematic) gave these codes and eyes, and every row that the lane carries was met at each corner.

======================== ====== ====== ======= =======
figure                   tt     ss_hot ss_cold ff_cold
======================== ====== ====== ======= =======
duty code                -15    -18    -17     -12
trim0 and trim1 codes    -1, 0  -1, 0  -1, 0   -1, 0
stage-1 phase (probe)    0      3      2       1
bits compared            129    130    129     129
far-end eye (mVppd)      355.9  302.3  326.6   388.7
model's eye (mVppd)      401.7  357.4  363.7   438.8
model_eye_error_pct      12.9   18.3   11.3    12.9
======================== ====== ====== ======= =======

The model's eye is high at every corner, by most at ss_hot, where the row has 1.7% left.

**comp0 without the duty probes.**
comp0_check rested on the duty probes, where the detector read 5 to 73 mV.
At the trained duty code the detector sits near zero, and in the data run only 4 of comp0's captured decisions were 1 mV or more from zero at tt and ss_cold, so a comparator stuck at one level would have missed few or none.
The sampler deck now ends with comp0's codes: after the flip search its comparator takes the trained trim0 code with the threshold pins grounded, as comp0's are, and the detector's common mode from the data run.
One slot lets the trim settle, then four slots decide 3 mV of alternating sign, the 2 ps share of the even/odd budget that is left to comp0's trimmed offset at 1.5 mV/ps.
comp0_check counts both the data run's decisions and these four, and a sampler that decides one sign only fails the bench.
The five slots add 8 ns to the deck.
At trim0 -1 comp0 decided all four levels right at every corner.

**Data run at 1 ps.**
In one run folder the tt data run stopped three times with "timestep too small" 0.99 ps after power-up, in tx_final's input pair, while the same deck ran through by hand in that folder and from the lane script in another folder.
The cause was not found; the data run starts on a 0.5 ps step.

**Lane CPU.**
The data run at a 2 ps largest step on SPARSE cost about 50 CPU s a ns.
A 3 ps largest step moves the pad by at most 9 mV and the far end by 4.4 mV against 2 ps over the first 8 ns at ff_cold, and KLU gives the same waveforms as SPARSE, which together cut the CPU by 40%.
An early note that KLU aborts on a VBIC transistor no longer holds with these cells.
The word ROM's XSPICE devices then made ngspice cut trtol from 7 to 1 ("Reducing trtol to 1 for xspice 'A' devices"), so the truncation error rather than the largest step held the run near 2.5 ps.
With ``xtrtol=7`` and a 6 ps largest step the tt data run takes 5068 points instead of 9459 and 620 CPU s instead of 1035.
Against the old settings every far-end crossing moves 1.5 to 2.4 ps later and the pad's 0.4 to 0.9 ps, the eye height by +2.6 mV and the eye width by -0.008 UI, and every other figure by less than 1%.
The duty probes at a 10 ps largest step took 25% fewer points and moved their zero by 0.01 code, but with the comparator's new slave clock they stopped with "timestep too small" in comp0's input and tail npn at tt, ss_cold and ff_cold.

Without the duty probes the lane's own decks still took 958 CPU s at ss_cold before any characterisation or training (phase probe 179 s, data run 621 s, sampler deck 157 s), against 900 for the whole bench, so the rest was measured piece by piece (schematic, the tt data run unless a corner is named).
The aggressors' PWL sources broke the time step at every edge corner, and 1208 of the tt run's 4838 points were under 3 ps.
On B sources with ``pwl(time, ...)`` the run took 3823 points and 530 CPU s instead of 698, and against the PWL run the eye height moved by -3.4 mV, the eye width by +0.002 UI, every pad crossing by -0.16 to +0.39 ps and every far-end crossing by -0.09 to +0.81 ps.
ngspice's accounting of the first 8 ns put 83% of the run in device evaluation, at 4.0 Newton iterations a point on 17305 equations, and 8% in factoring, so the cost follows the points and the iterations.
An 8 ps largest step took 25% fewer points but only 9% less CPU (484 s), because each point needed more iterations, and it moved the eye height by -25 mV and every far-end crossing by 1.0 to 2.5 ps, so the run keeps 6 ps.
reltol 2e-3 took 501 s and reltol 5e-3 472 s, but those runs shared the machine with a varying number of other simulations, and over the first 5 ns reltol 5e-3 took 3185 Newton iterations against 3461 at 1e-3 (8% fewer) and 858 points against 877.
Both moved no crossing by more than 0.12 ps and the eye height by 0.5 mV against reltol 1e-3, and the whole ss_cold run at 5e-3 matched the one at 1e-3 within 0.01 ps and 0.1 mV, so the data run and the sampler deck run at 5e-3; the sampler at tt took the same decisions, with every output change within 0.1 ps.
The data run now stops 0.6 ns after the sixth clk312 rise instead of 1 ns, which leaves 129 to 130 bits compared at the four corners.
The sampler deck at a 5 ps largest step took 20% fewer points at ff_cold and ss_cold, but moved comp1's flip instant by 0.23 ps at ff_cold, where sample_phase has 2.3 ps left, so it keeps 4 ps.
The startup and the first word's way to the pad take 9.1 ns of the 22.2 ns tt run and 11.7 of 24.8 at ss_cold, and neither can be shortened without leaving the power-up that the row startup judges.

The lane bench through ``signoff sim signoff/hoaser.toml lane`` with two corners at a time (schematic) took the CPU seconds below, on a machine that other simulations kept about fully busy, where the CPU of one deck varied by up to 55% from run to run (the tt phase probe took 141 to 178 s, the sampler deck 99 to 168 s over the corners).
The whole bench took 17.5, 17.7, 21.4 and 20.3 CPU minutes at tt, ss_hot, ss_cold and ff_cold against 15 (23.0, 22.0, 27.6 and 27.6 in the CI run of commit 6f1100b), and ``lane_cpu`` stays open.

================================= ====== ====== ======= =======
part                              tt     ss_hot ss_cold ff_cold
================================= ====== ====== ======= =======
phase probe                          177    122     205     159
block decks for the model            168    267     194     153
monitor measurement                  124     89     136     137
logic trained on the model            10      8      11       7
data run                             442    439     590     619
sampler deck                         124    130     144     137
whole bench                         1051   1060    1285    1216
================================= ====== ====== ======= =======

The decks that feed the model (block decks, monitor and training) take 5.0 to 6.1 minutes, the phase probe 2.0 to 3.4 more, and the data run's 9 to 12 ns of power-up and first-word delay are fixed by the startup row, so 15 minutes would take a cheaper CMOS path: the phase probe, which simulates the front end alone, costs 84 to 98 CPU ms a point at tt and ss_cold against 118 to 141 for the whole lane's data run.

**Largest steps of the block benches.**
Each bench runs at the largest step that still starts from power-up at every corner, and no row moved by more than 3 mV, 2 ps or 0.003 dB against the smaller step before it.
The limits run stopped with "timestep too small" in comp1's input npn between 1.8 and 2.7 ns at 10, 12 and 16 ps and runs at 8 ps, the driver's tap sweep stopped at ff_cold at 8 ps and runs at 6 ps, and the tree runs at 6 ps, where 8 ps moved a Vce by 9 mV.
The bias bench's fast power-up at a 50 ps step stopped inside the 0.5 ns supply ramp in one mismatch sample, so the fast run alone gets its ramp in ten 50 ps pieces, and the slow ramp keeps its one piece because any corner in it changed that run's steps and stopped it at ss_cold 105 C and ff_cold.

**Sampler deck stopped at ff_cold.**
In the same CI run the lane's sampler deck at ff_cold stopped with "timestep too small" in a comparator cascode npn at 36.7 ns, at its 6 ps largest step, and with gear at 17.5 ns.
The deck from that run went through at 4 ps, which the sampler now uses.

**Tree bench stopped at a crossing.**
At ff with wcs passives, 2.625 V and 105 C, which the tree bench's rows at 105 C reach when the crossings are given on the command line, the bench stopped with "timestep too small" in a stage-2 follower at 0.41 ns at its 6 ps largest step.
The same deck at 4 ps ran through with no bit wrong.
No locked corner stops, so the bench keeps 6 ps, and the case stands under ``crossed_corners`` in ``signoff/pending``.

Logic
-----

**Register writes lost after reset.**
In the first runs of the logic bench, nine bring-up cases ended with the tap at 0 instead of its set code, and both host-pattern cases never saw a host word.
The harness wrote TAP and CTRL on the first clk_cfg cycles after rst_n rose, while the register block's reset synchroniser still held it in reset.
The logic is unchanged, the host waits three clk_cfg cycles after reset release before its first write (``hoaser/harness.py``), and the rule is given in Lane logic, section Registers.

**Logic bench slow in Icarus.**
With clocks alone and inputs held, 100 us of the logic took Icarus 10.7 CPU seconds, against 1.1 s with the PRBS generators held still.
The gearbox's ser4 mapping and the generators were loops in combinational blocks, which Icarus runs in full every time the word changes.
The mapping is now a generate loop of single-bit assignments and each generator works a tap-wide block at a time into its own signal, which brought the same run to 2.2 s.

**Parameters for the clock of the other sign.**
The characterisation of every block group with a 45/55 clock of the other sign (``--clock-duty 0.45``) stopped at ss_cold and ff_cold in the driver group's first operating point, with "timestep too small" in the bias cell's ``xq1a``, while tt and ss_hot ran through.
The cause has not been run down.
The duty group alone ran at all four corners, and the logic's cases take only its duty figures for that sign, which is also what the model bench does.

Model and bring-up
------------------

**Pad step cut short.**
The step responses were first kept 4 ns after each edge and held their last value after that.
The skin loss of the line holds the near-end pad over its settled value for several nanoseconds (12% at the far end's reflection 315 ps after the edge, 1.5% at 4 ns), so a long run of one level put up to 5 mV of error on the pad.
The responses are kept 8 ns, where 0.2% is left.

**Plant too slow for a scan.**
The plant first added each edge's response over a loop of instants, and took 7.6 ms a strobe, so a bring-up and a 128-code scan (about 21 000 strobes) would have cost 160 CPU s in the plant alone.
For the single instant of a strobe it now evaluates every edge at once, in 1.3 to 1.9 ms, and the crosstalk, which no code changes, is worked out for 512 words at once (0.6 ms a strobe).

**Duty code from bits measured alone.**
The model takes even minus odd at a code as the raw figure plus the change of every set bit, each measured alone from code 0.
At ff_cold the sign bit alone moved it by 98.97 ps and the six lower bits together by -91.33 ps, so code -1 lies 7.64 ps above code 0 where one step is 1.48 ps, and the logic on the model settled at code -12 (model bench at ff_cold, schematic).
The final bench corrects the same clock at code -15.2 there, and at the other corners the model's codes lie within 1.6 codes of the final bench's zeros (-15, -18 and -17 against -16.1, -17.2 and -18.8).
The sum holds only where the DAC adds its units linearly, and code -64 alone runs the first stage 75 ps from balance, but the cause was not run down.
The error reaches the lane and the duty bench through the trained code, and it has not been removed.

**Duty DAC faults that the bring-up does not see.**
The DAC reaches about 80 ps either way against the 20 ps of a 45/55 clock, so an open bit, or an open half of the sign bit, still leaves a code that corrects the lane's clock, and the bring-up finishes.
The sign bit's p-side units drawn on the n tail leave every negative code as it was and move every positive code by the sign bit's whole step.
In the characterisation decks at tt (schematic) even minus odd at code 0 then moved from -21.8 to +66.7 ps with the lane's clock and from +22.6 to +118.1 ps with the other sign, and the logic on the model (detector and comparator figures provisional) reported a duty range failure with the other sign only.
Bit 6 alone then moves even minus odd by +0.001 to +0.002 ps, where the characterisation requires the sign bit to raise it, so at another corner the same fault could stop the characterisation, which is no catch.
The planted fault (``tests/faults/duty_reference_copy.patch``) draws the reference copy mirror with the tail units' m=6 in place of 48, which leaves every DAC unit an eighth of its current.
In the model bench at tt with the patch applied (schematic) the bit steps fell to 0.25 ps a code (1.42 before), the range to about 15 ps either way against the 22 ps that either clock sign needs, and the bring-up failed with a duty range failure at both signs after 4.07 us, so ``bringup`` read 1000 us. The other corners have not been run with the fault.
The model bench brings the logic up at both clock signs, because the sign of the clock's duty error is not fixed, and takes the later bring-up.

Monitor
-------

**Pad-like pattern ran away past its last point.**
The first monitor deck stopped with "timestep too small" in comp1's level shift follower at 10.8 ns at tt, with the pad-like nodes at -4.3 and +7.1 V.
An ngspice behavioural ``pwl`` carries the slope of its last segment on past its last point, and the pattern's last segment was a 13 ps edge.
The pattern now ends on a held point.

**Trip search bracketed 15 mV.**
After a level change the duty detector's first pole (600 ohm into 2 pF) pulls the pad back toward its old mean for about a nanosecond.
The first trial at code +63 therefore reached 13 mV less than its source set, and at tt the levels that the pad actually carried bracketed the trip within 15 mV after seven trials.
The search now bisects the level that the pad reached at each read, and the trip is taken from the pad at the sampling instants, which gives brackets of 2.7 to 4.4 mV with six trials at the four corners.

**Pad-like edge too slow at ff_cold.**
From 50 ohm sources alone the pad node (the driver's pad ESD and 128 fF, and the detector) gave edges of 16.2 ps and slower for source ramps from 4 ps, while the driver gives 14.3 ps into the channel at ff_cold.
The driver sees the line's 50 ohm a side beside its own termination, so the pad-like node has a 100 ohm differential load with a decoupled centre that stands for the line, and its sources swing twice the pad's levels.
A short deck of the same network at six source ramps gives the ramp that matches the pad's own edge and the lag from source to pad, and the monitor deck checks that its pad-like crossings follow the replayed ck5 within 1 ps of the delay that the clock deck measured.

**ck5-to-pad delay read late at gear and 6 ps.**
The clock deck read 28.1 ps at tt with gear at a 6 ps largest step, against 27.45 ps with gear at 3 ps.
Trap at 6 ps, as in the lane's data run, reads 27.56 ps, and the clock deck uses it.

**Replayed slot inside the bias start-up at ss_cold.**
bias_ok rises at 2.2 ns at tt but at 2.97 ns at ss_cold, so the clock deck runs to 4.8 ns and the monitor deck replays its slot from 3.2 to 4.8 ns, the earliest that follows bias_ok at every corner.
The strobe lane starts at 2.4 ns, before bias_ok, so that the clock deck's one strobe falls inside that slot, and the pad-like pattern starts 0.6 ns before the first strobe of the monitor deck.

**Delay check took the pattern's first crossing.**
The check of the realised delay at tt read 26.53 ps after ck5 falls against 27.58 ps, because the pattern's first and last crossings start from or end on the common mode and so cross zero half an edge early.
Both are left out of the check and of the sampling phase.

**Threshold step fell with temperature.**
comp1's threshold per code on the monitor bench (``signoff sim signoff/hoaser.toml monitor``, schematic) was 6.95 mV at ff_cold, 6.72 mV at ss_cold, 6.32 mV at tt and 5.63 mV at ss_hot, against the 5.67 to 6.93 mV of ``monitor_thr_step``, and code +63 tripped at 437, 419, 395 and 352 mV, so ``monitor_thr_range`` missed its 400 mV at tt and ss_hot.
Code +63 is 63 steps, which needs at least 6.35 mV a code for 400 mV, and comp1's untrimmed offset takes a few mV more from the top end, so the two rows leave the step a window of about 8% (6.42 to 6.93 mV).
The threshold units were 0.5/4.4 um devices on vgn, which the bias cell sets for 5/0.5 um units.
A short deck, run by hand on the same corner models, of the bias cell with 64 threshold units and one tail unit on vgn, both drains at 0.8 V, put the 64 units at 0.969 of the tail unit at tt, 0.904 at ss_hot, 1.071 at ss_cold and 1.059 at ff_cold.
Inside the cell, under their cascodes and switches, the units lost more, and the unit current against the preamp's tail fell 13% from tt to ss_hot.

The step is the unit current times the emitter resistor, plus Vt times the logarithm of the ratio of the two collector currents at the end code, which is about 14% of it at tt and grows with temperature.
The preamp's tail sits at 0.31 V at ss_cold, where it carries 6% less than its I R, so a unit current that copies the tail would put ss_cold about 8% under tt.
A second short deck finds the trips at codes +63 and -64 from a DC sweep of the bias cell and the comparator, where the preamp's collectors balance.
On the cell as it was, with the pads 0.3 V under vdd, it gave the bench's step within 0.3% and its range within 2.5 mV at every corner, and the runs below hold the pads 0.37 V under vdd, near the bench's 0.36 to 0.39 V.
From it the current that each corner needs for 6.65 mV a code follows, and a tail unit at 0.6 V gave 1.035 of it at ss_hot and 0.971 at ss_cold, the long units on vgn 0.969 and 1.076 (both taken as 1 at tt).
The reference of the threshold DAC therefore sinks one tail unit and 40 long units on vgn, about 60% and 40% of its current, and a PMOS mirror feeds half of that into a diode of DAC units, whose gate the DAC units share.
The trim DAC and the three units that keep the cascodes biased stay on vgn, so nothing that the comparator does at threshold code 0 moved.

**Threshold reference PMOS in its knee.**
The first reference had a 4 to 1 PMOS mirror of 10/1 um fingers, which needed 0.85 V of gate drive at the reference's 390 uA.
The tail unit's drain fell to 0.29 V at ss_hot and the output device sat near its knee, so the short deck gave 4.86 mV a code at ss_hot and 6.15 mV at ff_cold.
Thirty-two input and eight output fingers bring the gate drive to about 0.5 V, and the mirror then holds its ratio within 1% at tt and both ss corners and within 2.5% at ff_cold, where its output sits 0.3 V further from vdd_lv than its input.

**Threshold diode at the wrong drain voltage.**
The diode of 0.5/4.4 um units sat at 0.67 V while the DAC units' drains sat at 0.27 to 0.42 V, and such a unit loses 9% (tt) to 14% (ss_hot) of its current between 0.6 and 0.3 V, so the units carried 0.85 (ss_hot) to 0.97 (ff_cold) of the diode's current.
A resistor that dropped 0.2 V under the diode left ss_hot at 0.87, where the units sat near their knee.
Units of 1/2 um stay in saturation there, and with the diode's drain taken through a switch like those of the large bits they carried the diode's current within 0.5% at every corner.

**Threshold reference slow from power-up.**
With 20/2 um PMOS fingers and 1/2 um units the monitor bench stopped at tt with "trip search failed, every step gave the same decision", because code +63 still tripped under 300 mV 15 ns after power-up.
A transient of the bias cell and the comparator showed the mirror's gate, about 1600 um\ :sup:`2` of PMOS, still falling 10 ns after power-up, and the preamp's balance at code +63 settled to 1.3% only about 25 ns after power-up.
With 10/1 um fingers and 0.5/1 um units it settled to 1.3% by 8 ns at tt, and a 1 um switch under a diode of 28 units put ff_cold 4.9% over ss_cold in the short deck.
The monitor bench then gave 6.59 mV a code and 414 mV at tt and 6.79 mV and 427 mV at ff_cold, but code +63 tripped at 391 mV at ss_hot and ss_cold, against 425 and 406 mV in the short deck, while code -64 agreed within 3.5 mV.
The bench's first trial at code +63 comes about 7 ns after power-up, and at ss_hot the balance was still 11% short at 8 ns, so that trial bracketed the search under 400 mV.
The mirror now has 5/1 um fingers, 32 in and 16 out, into a diode of 55 units behind a 2 um switch, which doubles the diode's current and cuts the mirror's gate area from 400 to 240 um\ :sup:`2`.
The balance is within 1% of its final value 6 ns after power-up at tt and ss_cold and 8 ns at ss_hot, and the short deck gives 6.46 mV (ss_cold) to 6.82 mV (ff_cold) a code.
On the monitor bench (``signoff sim signoff/hoaser.toml monitor``, schematic) the cell now gives the figures below, and both rows hold at every corner.

======== ============= ===================== ================
corner   step (mV)     code +63, -64 (mV)    CPU (s)
======== ============= ===================== ================
tt       6.64          417, -426             138
ss_hot   6.67          419, -428             132
ss_cold  6.49          407, -418             152
ff_cold  6.84          431, -438             147
======== ============= ===================== ================

The step moves -2.2% to +3.0% against tt, ss_cold being the lowest and ff_cold the highest, so 1.3% is left under the step row's upper bound and 1.7% over the range row's 400 mV.
The bench took 113, 100, 150 and 186 CPU s before, in runs on the same loaded machine, and its small pad deck, which holds no comparator, took between 0.75 and 1.6 s a corner in both sets, so the comparison is rough.
The comparator bench at tt and ss_cold (``signoff sim signoff/hoaser.toml comp --at part=1``, schematic) gives the same trimmed offset, shift, aperture, Vbc, Vce and lv figures as before and no output mismatch, and each comparator draws about 0.6 mA more from vdd_lv.
Its largest output delay moved from 451.8 to 447.8 ps at tt and from 513.6 to 541.6 ps at ss_cold.
That figure is the slowest decision of the run, the near-trip trials of its threshold searches included, whose overdrives move with the step, and the cause of the 28 ps was not run down further.

**Threshold reference taken out of the cell again (unmet).**
The CI run on commit 2eb40c0 (schematic) ran the lane and the comparator's mismatch samples on the cell with this reference for the first time.
At ss_cold the lane's first clk312 rise came at 8.059 ns against the 8 ns of ``startup``, one ck5 period later than the 7.861 ns without the reference, and in samples 11 and 17 of the comparator bench a search ended at an end of its range, so ``comp_offset`` and the rows on the same samples had no figure.
A copy of that run's ss_cold data deck, run by hand to 9 ns with the earlier comparator and the same duty code, gave its first rise at 7.861 ns, and the deck with the reference and the other duty code next to the zero gave 8.059 ns, so the reference and not the trained code moves the start-up.
A seventh trim bit moved the same rise to 8.059 and 8.258 ns before (Comparator and strobe), and the cause is the first divider's count during the power-up, which any change of the load on vgn can move (CMOS front end, First clk312 rise one ck5 period late at ss_cold).
The cell is back on the threshold units on vgn, and ``monitor_thr_step`` and ``monitor_thr_range`` stand in ``signoff/pending`` with the figures from before the reference.

Duty bench
----------

**Duty code stepped inside one pad run.**
The first pad deck held code -16 and then stepped to code 0 with a 50 ps edge, to read both codes from one operating point.
After the step even minus odd at the pad swung between -7.8 and +30 ps, and 2.1 ns after it read +0.2 ps, where code 0 from its own operating point reads -21.6 ps (tt, schematic), so the DAC had not settled in the run.
Each code now runs in a deck of its own.

**Second transient in one ngspice session.**
A second ``tran`` after ``alter`` on the duty pins, without ``reset``, aborted ngspice with a heap error ("malloc_consolidate(): unaligned fastbin chunk") at the end of the second run.
Each pad deck runs one analysis in its own ngspice process.

**Operating point under KLU.**
The held operating point takes about 1450 Newton iterations through gmin stepping, because the direct attempt meets a NaN in the VBIC temperature limit, and cost 20 CPU s on SPARSE and 8 s on KLU at tt.
Nodesets from ``wrnodev`` on every node stopped KLU with "out of memory", because KLU cannot add the diagonal of a node that only rppd devices touch (``xdriver.shift_main`` and ``xdriver.shift_tap``).
Nodesets from one operating point on the nets that a transistor or a capacitor reaches, as the characterisation decks take them, ran at tt, but at ss_hot the run at code -18 failed its own operating point from them (NaN at the bias cell's ``xq1a``) where the operating point without them had converged.
Each pad deck now finds its own operating point from the held latch states, in about 10 CPU s at tt with its 1.2 ns run.

**Divider held in the operating point.**
With the characterisation's held states, which also set the first divider's master, the operating point of the pad deck failed at ff_cold at duty code 0 with the lane's clock and at code 15 with the other sign ("timestep too small" at the bias cell's ``xq1a`` after gmin and source stepping), with and without ``gmin=1e-12 itl1=50``.
Without the divider's initial condition the same deck converged through dynamic gmin stepping, so the pad decks set only tx_final's latches and balance dmain and dtap, and every corner and sign runs.

**Block decks stopped with the other clock sign.**
With ``duty_in`` 0.45 at ss_cold and ff_cold the duty bench stopped in the characterisation's driver deck, whose operating point with a and b both high (``driver_op1``) failed with "timestep too small" at the bias cell's ``xq1a`` after gmin and source stepping under KLU.
A copy of the ss_cold deck failed the same way without the first divider's initial condition, with ``noopiter`` and with ``gmin=1e-12 itl1=50``, and on SPARSE it converged through source stepping in 19 CPU s.
The characterisation's decks are unchanged here, so both cases stay unmeasured (Duty correction, section Duty bench).

Model characterisation
----------------------

``hoaser.characterise`` measures the figures that the bit-by-bit model takes from the transistors, one function a block group, in short decks that include ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST`` and run in the caller's folder.
Every deck has the bias cell, and each block is fed and loaded as in the lane.

=========== ================================================ ================================================================ ============================================
group       blocks simulated                                 inputs                                                           fields
=========== ================================================ ================================================================ ============================================
driver      tx_final, div2, two ecl_mux, cml_driver          the lane's 5 GHz sine (45/55); a and b from the muxes, whose     swing_mvppd, rise_ps, tap_step_ratio,
                                                             inputs are trapezoids through 50 ohm; channel, quiet aggressors  pad_offset_mv
                                                             and far ends as load, strobe clock followers on ck5
duty        the same                                         the same on the 1010 pattern, the sine at the duty asked for     duty_raw_ps, duty_bit_ps
detector    duty_det, comp0 with its strobe held             pad patterns as trapezoids through 50 ohm, 600 mVppd about       det_mv_per_ps, det_ripple_mv, det_tau_ns
                                                             vdd - 0.3 V
comparators two strobe cells, two comp, duty_det             ck5, ck2g5 and strobe lane as trapezoids through 50 ohm; the     comp0_offset_mv, comp1_offset_mv,
                                                             pad at vdd - 0.3 V through 50 ohm and 200 fF                     trim_bit_mv
=========== ================================================ ================================================================ ============================================

The tx_final decks start from their operating point.
A first run solves it with tx_final's latches held in states that agree with the data, and each later run, in its own ngspice process, starts from that point's node voltages as nodesets.
The driver holds each level for 0.6 ns at tap codes 0 and 15 and reads its mean over the last 0.2 ns, which must lie within 1 mV of the 0.2 ns before, and the run at the high level falls and rises again for the 20-80% edges.
The duty runs hold dmain and dtap at their midpoint for the operating point and read even minus odd over the whole periods from 0.3 to 1.0 ns, at code 0 and with each bit set alone.
The detector runs a 50/50 pattern from its operating point and a 45/55 pattern from 2 ns, and its time constant is the first moment of the step response, the sum of its pole time constants.
The comparators bisect both trips at once with six strobed decisions over +-3.2 mV, so each offset is the middle of a 0.1 mV bracket, and the trim steps come from a DC sweep of one comparator with its strobe held, where the preamp's collectors balance.
The threshold step and range are the monitor bench's.

``python3 -m hoaser.characterise --write tests/cases/params`` writes the corner's parameter file for the logic's bench.
The figures below are from those runs at each corner, on the schematic, with the 45/55 clock.
Their CPU seconds were taken on a machine that other runs loaded to about eight busy cores of eight.

============================== ======= ======= ======= =======
figure                         tt      ss_hot  ss_cold ff_cold
============================== ======= ======= ======= =======
pad swing, tap off (mVppd)     628.6   568.4   571.5   681.2
pad 20-80% edge (ps)           13.4    18.3    14.7    10.5
tap step against the main tail 0.0255  0.0257  0.0256  0.0255
pad offset (mV)                0.00    0.00    0.00    0.00
even minus odd at code 0 (ps)  -21.92  -21.31  -22.07  -23.93
duty bit 0 alone (ps)          -1.39   -1.24   -1.05   -1.36
duty bit 1 alone (ps)          -2.79   -2.46   -2.17   -2.89
duty bit 2 alone (ps)          -5.60   -4.91   -4.61   -5.82
duty bit 3 alone (ps)          -11.01  -9.84   -9.35   -11.64
duty bit 4 alone (ps)          -21.65  -19.73  -18.40  -23.20
duty bit 5 alone (ps)          -42.49  -39.92  -36.11  -45.93
duty bit 6 alone (ps)          86.83   78.58   74.60   98.53
detector gain (mV/ps)          1.471   1.470   1.475   1.469
detector ripple (mV)           0.505   0.342   0.355   0.764
detector time constant (ns)    2.78    3.37    3.31    2.27
comp0 offset (mV)              0.05    -0.05   -0.05   0.05
comp1 offset (mV)              -0.05   -0.05   -0.05   -0.05
trim bit 0 alone (mV)          1.55    1.47    1.62    1.67
trim bit 1 alone (mV)          3.09    2.93    3.23    3.34
trim bit 2 alone (mV)          6.17    5.80    6.42    6.67
trim bit 3 alone (mV)          12.26   11.25   12.70   13.30
trim bit 4 alone (mV)          24.43   22.25   25.30   26.54
trim bit 5 alone (mV)          -48.91  -44.87  -50.87  -53.10
driver CPU (s)                 37      116     54      31
duty CPU (s)                   61      126     59      73
detector CPU (s)               15      19      18      18
comparators CPU (s)            55      91      85      80
============================== ======= ======= ======= =======

Code 0's even minus odd over a sixty-fourth of the sign bit puts the duty zero at -16.2, -17.4, -18.9 and -15.5 (tt, ss_hot, ss_cold, ff_cold), within 0.4 code of the lane's ``duty_zero`` figures from its detector probes.
The least significant duty bit is read from two runs, each averaged over about three periods, so it carries about 0.1 ps of the period-to-period spread.

**Duty codes stepped in one run.**
From power-up at code 0 with each bit set in turn for 1.5 ns, even minus odd at the pad had not settled by the end of a step: after the sign bit it rose from -68 to +39 ps in 2.5 ns, on its way to about +66 ps, and at code 0 it still moved 0.6 ps a ns at 3 ns (tt).
The DAC reference and the first stage take several ns after a large code change, so each code runs from its own operating point.
There even minus odd still moved by up to 3 ps from the first period to the second (code -64 with the clock of the other sign, tt), so the runs read it from 0.3 ns, and ``duty_spread_ps`` gives the largest spread of the periods read.

**Several transients in one ngspice process.**
Two transients with the codes changed by ``alter`` between them ended in a double free at exit (status -6) under KLU, so every run is its own process.

**Nodesets refused under KLU.**
Nodesets on every node of the operating point aborted the run with "KLU mode cannot create a new element" and "out of memory", because KLU has no diagonal entry for a net that only resistors reach (the driver's ``shift_main`` and ``shift_tap``).
Nets on a transistor or a capacitor get nodesets, and so do the transistors' inner nodes, without which the duty runs at ff_cold took gmin stepping again.

**Detector pattern started off its mean.**
The 50/50 pattern starts at zero, and its first half bit was 5 ps short of half a bit's area, so the detector read -0.40 mV at 2 ns against its zero.
The first fall comes a quarter edge later, and the reading is -0.03 mV.

**Newton from the operating point's own voltages at ss_hot.**
At ss_hot every run failed Newton's direct start from nodesets of its own operating point, and gmin stepping from them took about 22 CPU s a run, against 8 s with no nodesets and no direct start (``noopiter``).
The cause was not run down.
A group's runs start from the nodesets until one falls back on gmin stepping, and after that start with ``noopiter`` alone.

**Comparator operating point.**
The comparator decks' operating point fails Newton's direct start with no nodesets and with nodesets of every node of their own operating point, and gmin stepping then took 16 s at tt.
They skip the direct start (``noopiter``), and one DC sweep covers every trim code, the pad sweeping up and down in turn, because a sweep for each code took gmin stepping each time (75 CPU s at ss_cold).

Open problems
-------------

**Even/odd settling from power-up.**
Self-heating of the input pair, the second-stage buffer, the latches and main mux and the driver's output pair moves even minus odd at the pad by about 0.6% of itself between 11 and 13 ns after power-up (row ``final_settle``).
The DAC centred on 50/50 puts the lane's probe at 21 about 40 ps from the lane's zero, so the row reads 0.25 to 0.31 ps against its 0.1 ps.
The drift is in proportion at both probes and leaves the lane's zero in place, and a cut of the row's figure takes lower thermal resistance in all four stages, the driver included.

**CI cost.**
The CI run of commit 6f1100b took 298 CPU minutes against 180 that fit two cores within CI's limit, 198 of them in the block benches: comparator 68.5, cmos 49.1, final 34.1, limits 16.9, tree 10.5, detector 8.0, driver 4.6, strobe 3.4, bias 1.6 and div2 1.2.
The detector, strobe and final benches now run at larger steps and the comparator's corners without the threshold searches, which cut the detector bench to 40 to 45% of its CPU, the strobe bench to about half, the final bench to 64% at tt and 85% at ss_hot, and a comparator corner to 79% at tt, in pairs of runs side by side on one loaded machine.
Scaled to the CI run that is about 21 CPU minutes less, and the block benches stay near 177.
Most of the rest runs at steps that could not grow: the comparator's 20 samples (about 45 minutes) at 4 ps, the cmos bench at 5 ps, where the truncation error holds it, with a phase probe that the lane shares and that stopped at 8 ps, the tree at 6 ps, which stopped at 8 ps, and the limits bench at 8 ps, which stopped at 10 ps when it was set.
The lane's sampler deck adds 62 to 94 CPU s a corner.
The lane now runs at the codes that the logic finds on the model and took 17.5 to 21.4 CPU minutes a corner, 76.9 over the four (Lane CPU, above), of which the phase probe, the data run and the decks that feed the model take nearly all.
Most of the cmos bench's time goes to the nine ser4, whose flops make up 84% of its MOSFETs, and the same front end takes about 70% of the lane's data run a point.
In the CI run of commit 8645134 the benches took about 321 CPU minutes before the faults, of which the comparator's samples at tt and ss_hot and its corners took 87, the lane 67, the cmos bench 38, the duty bench 31 and the model bench 31 (``README.md``).

**cmos_lv at ss_cold_high.**
At slow devices, -40 C and 2.625 V Miller kicks from fast edges lift the flop internals of ser4 and cdiv4 over the 1.26 V rail: ser4's ``bit3_held`` reaches 1.340 V, the bit and cdiv4 master keepers 1.332 to 1.339 V, and the bit outputs dip to -63 mV.
At ss_cold the same overshoot stays under the limit on the 1.14 V rail.
3.5 fF on every master output gave 1.329 V, 6 fF with capacitors on ``late`` and ``load_inverse`` gave 1.315 V but 22 stage-1 errors at ss_cold, and the same without the ``load_inverse`` capacitors lost 29 ps of setup at ss_cold and still read 1.334 V.

**Data run at 1 ps.**
The stop described under the lane has not been explained.
