# hoaser

hoaser is a 10 Gb/s NRZ transmit lane on IHP SG13G2 for the host-facing side of a four-lane optical-module retimer.
It takes a 64-bit word at 156.25 MHz to a CML pad, through a 1.2 V CMOS front end and an npn13G2 CML mux tree whose selects all come from one 5 GHz sinusoid.

The last 2:1 stage runs at half rate, so every picosecond of clock duty error becomes alternating short and long bits on the line.
hoaser corrects that error where it matters, at the pad.
An RC detector low-passes the pad during an alternating pattern, a trimmed HBT comparator decides its sign, and a current DAC in the clock buffer moves the duty until the even and odd bits match.
A second comparator samples the pad once per word for a vertical margin scan.

```
 txd 64b 156.25M    32b 312.5M    9 x 1.25G     4 x 2.5G    2 x 5G        10G
 ---> gearbox ----> ser4 x9 ----> c2e x9 ----> stage 1 ----> stage 2 ----> tx_final ----> driver ==channel==> far end
       (logic)      (1.2 V CMOS)               (mux2 x4)     (mux2 x2)     main + tap     12 mA + tap
                         ^                       ^             ^             ^   |           |
   clk312 <- cdiv4 <- cml2cmos <-- ck1g25 <- div2 <- ck2g5 <- div2 <- ck5 <- clock buffer <- 5 GHz sine
                                                                             duty DAC        |
   strobe_en -> ninth lane -> stage-1 retime -> strobe -> comp1 (pad)      duty_det -> comp0
```

## Status

Every block of `cells/` is hand-written SPICE on the kit's devices, and the lane deck joins them with pads, a 25 mm coupled channel, two switching aggressor pairs and a 45/55 clock.
The SystemVerilog logic in `rtl/` brings the lane up: it trims both comparators with the driver idle, releases the driver with the tap set and walks the duty DAC until comp0 dithers, and it checks PRBS7 or PRBS31 on comp1's once-a-word samples for the margin scan (`doc/logic.rst`).
The bit-by-bit model in `model/` takes its parameters from short transistor decks at the bench's own corner, and the logic is closed around it in Icarus under cocotb (`doc/model.rst`).
The lane bench characterises the blocks that the model needs, trains the logic on the model, and runs its transistor data run at the trim and duty codes that the logic found.
It carries PRBS7 through the channel at every locked corner, and the model's far-end eye agrees with the transistor lane's within 20%.
comp1's sampling instant and its decisions are measured in the lane bench's own run, and the logic captures both comparators on a defined clk312 edge (`doc/ports.rst`).
The duty bench trains the duty code on the model at each corner for a 45/55 clock of either sign and measures the even/odd that it leaves at the pad on transistors (`doc/duty.rst`).
The monitor bench measures comp1's threshold step and range and its sampling phase on a pad-like waveform, and the model bench runs the margin scan through the logic on the model and holds its bathtub against the model's eye.

These are still open:

- The stage-1 phase is picked by a probe of the CMOS path in the lane bench, which the logic cannot repeat, so PHASE is a code that the host writes. No fixed phase holds over the corners, and a code trained on the four quarter-period phases would lose up to 117 ps with temperature at ss, more than those steps leave.
- The comparator's six-bit trim covers 4.8 sigma of its untrimmed offset at tt toward one end, against 5, and a larger step would let the trim search leave more than the 3 mV of comp0's offset that the even/odd budget allows.
- The even/odd moves 0.25 to 0.31 ps from 11 to 13 ns after power-up through self-heating.
- At slow devices and 2.625 V the CMOS path overshoots the lv limit by 20 mV at -40 C (a flop node of the serialiser) and by 6 mV at 105 C (crossed corners, `doc/design_review.rst`).
- The lane bench takes more than 15 CPU minutes at ss_hot, ss_cold and ff_cold, and CI more CPU than two cores allow.
- The model adds up the duty DAC's bits as measured alone, which puts the trained duty code up to three codes from the transistors' zero at ff_cold (`doc/design_notes.rst`).

The drawn tx_final, the OpenROAD flow, the margin scan's transistor sweep and the datasheet are not built yet.
Every unmet row and unbuilt part is listed in `signoff/pending` with its reason and best figure.

### What feeds each block bench

Every block bench instantiates the bias cell, with supplies that ramp from zero where power-up matters.
The inputs that come from other blocks in the lane are either the kit cells of those blocks or bench sources through a source resistance, as listed here.

| bench | blocks simulated | inputs from bench sources | load |
|---|---|---|---|
| bias | bias | supplies | 400 unit tail gates, 25 mA of cascode bases, the tree's load resistors |
| div2 | div2 | 7 GHz sine, 50 ohm a side | a second div2 and cml2cmos |
| tree | dividers, stage 1, stage 2, tx_final, strobe cells, cml2cmos | the lane's 5 GHz sine source; c2e lanes from kit buffers timed on the bench's own ck1g25 | 5 fF on dmain and dtap |
| cmos | dividers, phase_sel, cml2cmos, cdiv4, ser4, c2e, stage 1 | 5 GHz sine at ck5 levels, 50 ohm a side; words from kit flops on clk312 | stage 1 |
| final | tx_final, div2, cml_driver, duty_det | the lane's 5 GHz sine source of either duty sign; a and b from ecl_mux cells driven by trapezoids through 50 ohm | driver, channel and far-end termination |
| driver | tx_final, div2, cml_driver | the lane's 5 GHz sine source; a and b as trapezoids through 1 kohm at stage-2 levels | channel and far-end termination |
| detector | duty_det, comp | pad patterns as trapezoids through 50 ohm | comp0 |
| comp | strobe, comp | pad steps and levels through 50 ohm and 200 fF; ck5, ck2g5 and strobe lane as trapezoids through 50 ohm | CMOS output |
| strobe | strobe, comp | ck5, ck2g5 and strobe lane as trapezoids through 50 ohm | comp |

| monitor | tx_final, driver, dividers, strobe lane, strobe cells, comp1; then c2e, stage-1 strobe latches, strobe and comp1 | the lane's 5 GHz sine source; then its own clock deck's ck5, ck2g5 and ck1g25 replayed, and a pad-like waveform from 50 ohm sources at the ck5-to-pad delay that its clock deck measured | channel and far end; then the pad's ESD and capacitance, the detector and 100 ohm for the line |
| duty | tx_final, driver, detector, stage-2 muxes, first divider, strobe-cell followers | the lane's 5 GHz sine source of either duty sign, at the code that the logic found on the model | channel, quiet aggressors and far ends |

The command benches lane, model and duty first run the model's block decks (`hoaser/characterise.py`): tx_final, the driver and a divider on the lane's clock with a and b from ecl_mux cells, into the channel and far ends; the detector on pad trapezoids through 50 ohm with comp0 as load; both comparators with strobe cells on trapezoid clocks.
The lane's data run and the limits bench join every block as in the product, from the 5 GHz sine source.
The lane's sampler deck replays the data run's own ck5, ck2g5, strobe-lane and pad waveforms into a strobe cell and a comparator.

## Results

Every figure in this section comes from one CI run (`.ci/run`) on a clean clone of commit 8645134 with an empty HOME.
No layout is extracted, so every transistor figure is from the schematic.
The column "from" says where the model stands: "model" is a figure of the logic or the model alone, on parameters that the bench's own transistor decks measured, and "model and schematic" a figure that sets the model against the transistors or runs the transistors at the codes that the logic found on the model.
Its 441 tests passed, its three planted faults were each caught, and its verdict was SIGNOFF OPEN, every open item being in `signoff/pending`.

| row | figure | limit | from | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|---|
| prbs | PRBS7 errors at the far end | 0 | schematic | 0 | 0 | 0 | 0 |
| prbs_bits | bits compared | >= 127 | schematic | 128 | 130 | 129 | 129 |
| eye_height | far-end eye (mVppd) | >= 140 | schematic | 356 | 303 | 326 | 389 |
| eye_width | far-end eye (UI) | >= 0.6 | schematic | 0.91 | 0.88 | 0.91 | 0.92 |
| model_eye | model eye height against the lane (%) | <= 20 | model and schematic | 12.9 | 18.0 | 11.4 | 12.9 |
| energy | all supplies (pJ/bit) | <= 30 at tt | schematic | 22.3 |  |  |  |
| retime_margin | stage-1 edge to c2e data (ps) | >= 200 | schematic | 336 | 307 | 308 | 379 |
| sample_phase | comp1 sampling instant from bit centre (UI) | <= 0.2 | schematic | 0.03 | 0.15 | 0.03 | 0.18 |
| startup | first clk312 rise after power-up (ns) | <= 8 | schematic | 5.24 | 5.97 | 7.25 | 4.85 |
| comp1_check | comp1 decisions against the sent bit, wrong | 0 | schematic | 0 | 0 | 0 | 0 |
| comp0_check | comp0 decisions against the detector, wrong | 0 | schematic | 0 | 0 | 0 | 0 |
| strobe_count | strobes off the word period | 0 | schematic | 0 | 0 | 0 | 0 |
| capture_setup | comparator output to its capture edge (ns) | >= 0.5 | schematic | 1.72 | 1.65 | 1.64 | 1.86 |
| capture_hold | capture edge before to an output change (ns) | >= 0.5 | schematic | 1.41 | 1.41 | 1.49 | 1.30 |
| even_odd | even minus odd at the pad, logic's code, lane's clock (ps) | <= 6 | model and schematic | 1.10 | 0.56 | 1.91 | 3.53 |
| even_odd_swapped | the same, 45/55 of the other sign (ps) | <= 6 | model and schematic | 0.23 | 0.49 | 0.44 | 0.37 |
| bringup | reset release to done (us) | <= 50 | model | 4.70 | 4.70 | 4.70 | 4.70 |
| bathtub | scan span against the model's pad eye (%) | <= 20 | model and schematic | 0.54 | 0.94 | 1.44 | 0.39 |
| ber | estimated BER, log10 (stretch) | <= -12 | model | -4687 | -3668 | -4207 | -5747 |
| monitor_thr_step | comp1 threshold step (mV a code) | 5.67 to 6.93 | schematic | 6.32 | 5.63 | 6.72 | 6.95 |
| monitor_thr_range | comp1 threshold range, smaller end (mV) | >= 400 | schematic | 395 | 352 | 419 | 437 |
| monitor_sample_phase | comp1 sampling phase on the monitor bench (UI) | <= 0.2 | schematic | 0.055 | 0.072 | 0.015 | 0.192 |
| logic_failures | logic bench cases failed | 0 | model | 0 |  |  |  |
| logic_tests | logic bench cases run | >= 8 | model | 28 |  |  |  |
| cmos_retime_setup | stage-1 setup on the cmos bench (ps) | >= 200 | schematic | 412 | 307 | 392 | 382 |
| cmos_retime_hold | stage-1 hold on the cmos bench (ps) | >= 200 | schematic | 340 | 416 | 314 | 381 |
| cmos_lv | CMOS path, largest lv voltage (V) | <= 1.32 | schematic | 1.257 | 1.205 | 1.230 | 1.316 |
| pad_swing | driver swing, tap off (mVppd) | >= 480 | schematic | 621 | 556 | 568 | 675 |
| deemph_range | largest de-emphasis (dB) | >= 6 | schematic | 6.99 | 7.01 | 7.03 | 7.00 |
| deemph_step | largest step up to 6 dB (dB) | <= 1 | schematic | 0.54 | 0.51 | 0.54 | 0.56 |
| comp_aperture | pad instant decided, after the strobe crossing (ps) | -95 to 0 | schematic | -49 | -64 | -58 | -38 |
| comp_shift | offset moved to the operating common mode (mV) | within 1.5 | schematic | -0.15 | 0.00 | 0.15 | -0.30 |
| duty_step | duty DAC step, lane's clock (ps) | <= 2 | schematic | 1.33 | 1.16 | 1.11 | 1.54 |
| duty_zero | code that corrects the lane's 45/55 | -32 to 31 | schematic | -16.2 | -17.2 | -18.8 | -15.1 |
| duty_zero_swapped | code that corrects 45/55 of the other sign | -64 to 63 | schematic | 16.3 | 17.9 | 19.0 | 15.1 |
| duty_margin_low | even minus odd at code -64 (ps) | >= 20 | schematic | 61.2 | 52.8 | 49.4 | 71.4 |
| duty_margin_high | odd minus even at code 63 (ps) | >= 20 | schematic | 104.1 | 94.6 | 90.4 | 116.0 |
| final_corrected | even/odd at tx_final after correction (ps) | <= 6 | schematic | 0.33 | 0.26 | 0.53 | 0.32 |
| final_corrected_swapped | the same, other sign (ps) | <= 6 | schematic | 0.13 | 0.12 | 0.39 | 0.30 |
| final_settle | even/odd change 11 to 13 ns after power-up (ps) | <= 0.1 | schematic | 0.251 | 0.305 | 0.265 | 0.256 |
| detector_zero | detector's zero against the pad's even/odd (ps) | within 2 | schematic | -0.24 | -0.27 | -0.30 | -0.14 |
| detector_ripple | detector ripple at 5 GHz (mV) | <= 1 | schematic | 0.52 | 0.44 | 0.44 | 0.77 |
| bias_ir | unit current times R against tt (%) | within 5 | schematic | 0.01 | -1.16 | -2.39 | 0.85 |
| tree_errors | bits through stage 2 and the final latches, wrong | 0 | schematic | 0 | 0 | 0 | 0 |
| limits | devices over Vce 1.6 V, Vbc 0.3 V or lv 1.32 V | 0 | schematic | 0 | 0 | 0 | 0 |
| hbt_current | largest collector current an emitter unit (mA) | <= 3.5 | schematic | 2.02 | 1.71 | 1.74 | 2.35 |
| reverse_vbe | largest emitter above base (V) | <= 1.0 | schematic | -0.30 | -0.26 | -0.40 | -0.33 |

The comparator's trimmed offset over its 20 fixed-seed samples, with the logic's trim search, is 0.075 to 3.225 mV at tt (`comp_offset`, at most 8) and 0.075 to 2.925 mV at ss_hot (`comp_offset_hot`), it moves -1.2 to 0.15 mV between the idle and the operating common mode at tt (`comp_shift_samples`, within 1.5), and `comp_trim_sigma` and `comp_trim_sigma_bottom` read 0.208 and 0.176 against 0.2.
At 2.625 V and 105 C (ff_cold process) 0 devices are over a limit (`limits_hot`), the largest current is 2.31 mA an emitter unit, `cmos_lv` is 1.315 V, and the cmos bench holds 381 ps of setup and 383 ps of hold.
The rows `final_settle`, `comp_trim_sigma`, `monitor_thr_step` and `monitor_thr_range` are listed in `signoff/pending` with their reasons and attempts.

In the lane bench's own training the logic found duty codes -15, -18, -17 and -12 at tt, ss_hot, ss_cold and ff_cold with the lane's 45/55 clock, and trim codes -1 (comp0) and 0 (comp1) at every corner, and the lane ran at the phase codes 0, 3, 2 and 1 that its probe picked.
Bring-up takes 4.70 us on the model at every corner and both clock signs.
The BER estimate is the model's, over 1016 bits at the far end with 1.0 mV rms of noise, 0.5 ps rms of random jitter and 5 ps peak of deterministic jitter, and no error rate is claimed from the transistor runs, which compare 128 to 130 bits each.
comp1's sampling instant is each strobe crossing of the data run plus the flip instant that the lane's sampler deck finds with pad steps on the same strobe, and comp1_check takes 10 decisions a corner, 4 from the data run read at the capture edge and 6 on isolated bits of the recorded pad.
The duty code's sign is shared by the final bench, the model and the lane: a rising code lengthens ck5_p's high phase, so even minus odd falls.
The channel has 5.0 dB of differential loss at 5 GHz (`doc/channel.png`, from the channel model).
`doc/bathtub.png` (the margin scan through the logic on the model, against the model's pad eye) and `doc/training.png` (trim, duty and phase codes through bring-up at both clock signs) are drawn by `python3 -m model.plots` from the model bench's record at tt in this CI run.

That CI run took 3524 s of wall time on 8 cores and 347.1 CPU minutes, where 180 fit CI's 120 minutes on two cores (`ci_budget` in `signoff/pending`).
Its benches took about 321 CPU minutes, and the three faults, which rerun their rows at every corner, the rest (831 s of wall time).
The table gives each bench's CPU minutes over all its corners and samples, from the run folders' file times, which agree with the CPU figures that the command benches print (the lane's 66.8 against 67.3).

| bench | CPU minutes | runs |
|---|---|---|
| comp | 87.0 | 44 |
| lane | 67.3 | 4 |
| cmos | 38.0 | 5 |
| duty | 31.4 | 8 |
| model | 30.5 | 4 |
| final | 20.0 | 8 |
| limits | 15.3 | 5 |
| tree | 9.4 | 5 |
| monitor | 8.8 | 4 |
| driver | 4.2 | 5 |
| detector | 3.5 | 4 |
| strobe | 2.3 | 4 |
| bias | 1.4 | 36 |
| div2 | 1.2 | 5 |
| logic | 0.7 | 1 |

The lane took 14.6, 16.3, 18.2 and 17.7 CPU minutes at tt, ss_hot, ss_cold and ff_cold: phase probe 2.5 to 3.0, block decks for the model 2.5 to 5.0, training under 0.2, data run 6.7 to 9.8 and sampler deck 2.0 to 2.2 (`lane_cpu` in `signoff/pending`).

## Tools

`signoff` is the project's sign-off and is needed to run the benches.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
Besides it the project needs ngspice 45 with OSDI and XSPICE, the IHP SG13G2 PDK under `$PDK_ROOT`, Icarus Verilog 13, GNU make and Python 3.11 with the packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest, cocotb).
Every package that the specification names is served, so none is replaced.

## Use

On a fresh machine these two commands do all the set-up:

```
make lane    # the whole transistor lane at tt, through signoff
make test    # the project's tests, as CI runs them
```

`make driver`, `make comp`, `make model`, `make duty`, `make monitor` and the other bench names run one bench at `CORNER=tt` (or another corner), and `make logic` runs the logic's cocotb bench on the model.
`make model-plots` reruns the model bench at tt and redraws `doc/bathtub.png` and `doc/training.png`.
`make signoff` runs every check of `signoff/hoaser.toml`, which is what CI does after the tests.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, each a `.subckt` with the name of its file |
| `levels/` | mux2, stage 1, stage 2 and the lane top, built from the cells |
| `benches/` | ngspice decks for the block benches |
| `rtl/` | the lane logic in SystemVerilog, one module a file, top `hoaser_logic` |
| `model/` | the bit-by-bit model, its plant for the logic, the model bench and its plots |
| `hoaser/` | channel model, shared deck pieces, block characterisation, the lane, duty, monitor and logic benches, the training runner, device-limit check and measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `corners/` | crossed corners for running block benches by hand, outside CI |
| `tests/` | tests of the measurements, the channel and the model, the logic's cocotb cases under `logic/`, planted faults under `faults/`, inputs under `cases/`, behavioural stand-ins under `standins/` |
| `doc/` | ports and levels, logic, model and duty references, design review, design notes, plots |
