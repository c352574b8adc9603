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

The whole lane runs on transistors at the typical corner: every block of `cells/` as hand-written SPICE on the kit's devices, pads, a 25 mm coupled channel with two switching aggressor pairs, and a 45/55 clock.
The logic, the bit-by-bit model, the drawn tx_final and the OpenROAD flow are not built yet, and every row that waits on them is listed in `signoff/pending`.

## Results

RESULTS_TABLE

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
