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
Every block bench is fed by the bias cell and the lane's own sources and is gated in CI by rows on what it exists to show.
The lane launches its words from its own clk312 in one run a corner, finds its duty code with two detector runs, picks its stage-1 phase with a probe of the CMOS path, and checks its strobes and both comparators.
It carries PRBS7 through the channel at every locked corner.
comp1 samples its pad about 45 ps after its strobe's crossing, the even/odd still moves 0.1 to 0.2 ps from 11 to 13 ns after power-up through self-heating, and the lane and CI cost more CPU than two cores allow within CI's limit.
The logic, the bit-by-bit model, the drawn tx_final and the OpenROAD flow are not built yet.
Every unmet row and unbuilt part is listed in `signoff/pending` with its reason and best figure.

## Results

All figures come from one run of `signoff run signoff/hoaser.toml` on the schematic (no layout is extracted), made on the tree of this commit before its last changes to documents, to the unused stand-ins and to the comparator bench's largest time step.
The comparator rows come from `signoff sim` of the comparator bench at the four corners and 20 samples after that change, because in the whole run the ff_cold comparator runs stopped with "timestep too small".
That run took 34 minutes of wall time on 8 cores and 190 CPU minutes, with the lane stopping at its duty search at three corners.
A lane run to its end costs 31 CPU minutes a corner (ff_cold), so the whole run would take about 250 CPU minutes, above the 150 aimed at for this step and the 180 that fit CI on two cores.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| prbs_tt, prbs | PRBS7 errors at the far end | 0 | duty search fails | duty search fails | duty search fails | 0 of 140 |
| eye_height | far-end eye (mVppd) | >= 140 | | | | 402 |
| eye_width | far-end eye (UI) | >= 0.6 | | | | 0.95 |
| energy | all supplies (pJ/bit) | <= 30 at tt | | | | 25.2 |
| retime_margin | stage-1 edge to c2e data (ps) | >= 200 | | | | 124 |
| sample_phase | comp1 strobe from bit centre (UI) | <= 0.2 | | | | 0.35 |
| cmos_retime_setup, cmos_retime_hold | stage-1 margins on the cmos bench (ps) | >= 200 | 463, 280 | 196, 519 | 71, 644 | 633, 127 |
| pad_swing | driver swing, tap off (mVppd) | >= 480 | 621 | 557 | 568 | 675 |
| deemph_range | largest de-emphasis (dB) | >= 6 | 6.99 | 7.01 | 7.03 | 7.00 |
| deemph_step | largest step up to 6 dB (dB) | <= 1 | 0.54 | 0.51 | 0.54 | 0.56 |
| comp_offset | trimmed offset, 20 mismatch samples at tt (mV) | <= 8 | 0.075 to 0.975 | | | |
| comp_shift | trimmed offset moved to the operating common mode (mV) | within 1.5 | 0 | -0.15 | 0 | 0 |
| duty_step | duty DAC step (ps) | <= 2 | 1.44 | 1.23 | 1.26 | 1.83 |
| duty_zero | code that corrects 45/55 | -32 to 31 | -0.5 | -2.1 | -3.2 | 1.3 |
| duty_margin_low, high | range past the 45/55 correction (ps) | >= 20 | 44, 45 | 37, 41 | 35, 41 | 54, 49 |
| final_corrected | even/odd at tx_final after correction (ps) | <= 6 | 0.68 | 0.08 | 0.16 | 0.29 |
| detector_zero | detector's zero against the pad's even/odd (ps) | within 2 | -0.26 | -0.38 | -0.28 | -0.15 |
| detector_ripple | 5 GHz ripple at the detector (mV) | <= 1 | 0.51 | 0.34 | 0.36 | 0.77 |
| bias_ir | unit current times R against tt (%) | within 5 | 0.01 | -1.16 | -2.39 | 0.85 |
| tree_errors | bits through stage 2 and the final latches | 0 | 0 of 108 | 0 of 108 | 0 of 99 | 0 of 108 |
| strobe_once | ck5 pulses per enable | 1 | 1 | 1 | 1 | 1 |
| div2_speed | divider locks at 7 GHz | pass | pass | pass | pass | pass |
| limits | devices over a limit | 0 | 48 | 3 | 2 | 163 |
| limits_hot | the same at 2.625 V and 105 C | 0 | | | | 168 |

The devices over a limit are the stacked nodes of the TSPC flops in ser4 and cdiv4 (1.32 to 1.54 V) and, at tt, ss_hot and ss_cold, comp0's tail in the lane (Vbc 0.325 to 0.530 V), which the comparator bench does not reproduce.
The duty code's sign is shared by the final bench and the lane: a rising code lengthens ck5_p's high phase, so even minus odd falls.
The channel has 5.0 dB of differential loss at 5 GHz (`doc/channel.png`, from the channel model).

## Tools

`signoff` is the project's sign-off and is needed to run the benches.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
Besides it the project needs ngspice 45 with OSDI and XSPICE, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make and Python 3.11 with the packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest).
Every package that the specification names is served, so none is replaced.

## Use

On a fresh machine these two commands do all the set-up:

```
make lane    # the whole transistor lane at tt, through signoff
make test    # the project's tests, as CI runs them
```

`make driver`, `make comp` and the other bench names run one bench at `CORNER=tt` (or another corner).
`make signoff` runs every check of `signoff/hoaser.toml`, which is what CI does after the tests.

## Layout of the tree

| folder | contents |
|---|---|
| `cells/` | one leaf block a file, each a `.subckt` with the name of its file |
| `levels/` | mux2, stage 1, stage 2 and the lane top, built from the cells |
| `benches/` | ngspice decks for the block benches |
| `hoaser/` | channel model, shared deck pieces, lane bench, device-limit check and measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `corners/` | crossed corners for running block benches by hand, outside CI |
| `tests/` | tests of the measurements and the channel, behavioural stand-ins under `standins/` |
| `doc/` | ports and levels, design review, design notes, channel plot |
