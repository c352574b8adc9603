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

Every block of `cells/` exists as hand-written SPICE on the kit's devices, and the lane deck joins them with pads, a 25 mm coupled channel, two switching aggressor pairs and a 45/55 clock.
The lane does not carry a PRBS yet.
It powers up, finds its duty and tap codes and starts clk312, but the data run aborts in ngspice at 16.4 ns at tt ("timestep too small"), so no bit has been compared, and at ss_hot and ss_cold clk312 misses the 8 ns start-up check.
The device-limit check finds devices over their limits at every corner, mostly in the driver and in the TSPC flops.
The logic, the bit-by-bit model, the drawn tx_final and the OpenROAD flow are not built yet.
Every unmet row and unbuilt part is listed in `signoff/pending` with its reason.

## Results

All figures come from one run of `signoff run signoff/hoaser.toml` inside `.ci/run` on a clean clone, on the schematic (no layout is extracted).
The CI run took 41 minutes of wall time on 8 cores (222 CPU minutes), above the 30 minutes aimed at, most of it in the four lane runs.

| row | figure | limit | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|---|---|
| prbs_tt, prbs | PRBS7 errors over 127 bits | 0 | not measured | not measured | not measured | not measured |
| pad_swing | driver swing, tap off (mVppd) | >= 480 | 632.7 | 573.8 | bench crashed | 695.3 |
| deemph_range | largest de-emphasis (dB) | >= 6 | 7.04 | 7.01 | bench crashed | 7.07 |
| deemph_step | largest step up to 6 dB (dB) | <= 1 | 0.49 | 0.48 | bench crashed | 0.49 |
| comp_offset | trimmed offset, 20 mismatch samples at tt (mV) | <= 8 | 0.075 to 1.275 | 0.075 | 0.075 | 0.075 |
| comp_shift | offset moved from vdd to the operating common mode (mV) | within 1.5 | 0 | 0.15 | -0.15 | 0 |
| detector_ripple | 5 GHz ripple at the detector (mV) | <= 1 | 0.51 | 0.35 | 0.36 | 0.77 |
| strobe_once | ck5 pulses per enable | 1 | 1 | 1 | 1 | 1 |
| div2_speed | divider locks at 7 GHz | pass | pass | pass | pass | pass |
| limits | devices over a limit | 0 | 36 | 14 | 38 | 182 |
| limits_hot | the same at 2.625 V and 105 C | 0 | | | | 73 |

The lane's own codes at tt are tap 5 (from the channel's pulse response) and duty -25 (from the transistor detector).
The comparator offsets at ss_hot, ss_cold and ff_cold are nominal runs without mismatch.
The channel has 5.0 dB of differential loss at 5 GHz (`doc/channel.png`, from the channel model).

## Tools

`signoff` is the project's sign-off and is needed to run the benches.
Its last line is the verdict, and only SIGNOFF PASS is signed off.
Besides it the project needs ngspice 45 with OSDI, the IHP SG13G2 PDK under `$PDK_ROOT`, GNU make and Python 3.11 with the packages in `requirements.txt` (numpy, scipy, scikit-rf, matplotlib, pytest).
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
| `hoaser/` | channel model, lane bench, device-limit check and measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurements and the channel, behavioural stand-ins under `standins/` |
| `doc/` | ports and levels, design review, design notes, channel plot |
