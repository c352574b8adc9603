Lane logic
==========

The lane logic (``rtl/``, top module ``hoaser_logic``) feeds the serialiser, brings the lane up and runs the margin scan.
It runs on the lane's own clk312 (312.5 MHz, one 32-bit word a period), and its registers run on the host's clk_cfg.
The host launches its 64-bit words on clk_word, which the logic makes by dividing clk312 by two, so txd never changes near the edge that takes it.
rst_n is asserted asynchronously and released on the second rise of each clock.

Ports
-----

============== ===== ====== ==============================================================
port           bits  dir    use
============== ===== ====== ==============================================================
clk312         1     in     lane clock from cdiv4
clk_cfg        1     in     register clock
rst_n          1     in     active-low reset
txd            64    in     host word, bit 0 sent first, launched on the clk_word rise
clk_word       1     out    clk312 divided by two (156.25 MHz)
load           36    out    ser4 loads, ``load[4 L + k]`` is lane L input d\ :sub:`k`
comp0, comp1   1     in     comparator outputs
bias_ok        1     in     bias settled once both supplies are within range, synchronised inside
idle           1     out    driver idle
tap            4     out    post-cursor code
duty           7     out    duty DAC code
trim0, trim1   6     out    comparator trims
thr1           7     out    comp1 threshold code
phase          2     out    stage-1 launch phase
cfg_address    4     in     register address
cfg_write_data 16    in     write data
cfg_write      1     in     write strobe, taken on the clk_cfg rise
cfg_read_data  16    out    read data of the register at cfg_address, combinational
============== ===== ====== ==============================================================

Words and patterns
------------------

txd is taken on the clk312 rise that lowers clk_word, half a word period after the host launched it.
Its low half goes out on the next clk312 period and its high half on the one after.
Every output of ``load`` comes from a flop on the clk312 rise, and ser4 takes it on the following fall.
Lane L carries serial bits L, L + 8, L + 16 and L + 24 on d0 to d3 (Block ports and levels, section Serial order), and lane 8 carries strobe_en on d2 alone.

The word comes from one of four sources.

======= =========== ===============================================================
code    pattern     word
======= =========== ===============================================================
0       host        txd
1       PRBS7       x\ :sup:`7` + x\ :sup:`6` + 1, 32 bits a period, from all ones
2       PRBS31      x\ :sup:`31` + x\ :sup:`28` + 1, 32 bits a period, from all ones
3       alternating 1010 with the even bits high (0x55555555, bit 0 first)
======= =========== ===============================================================

Both generators give the sequences of ``hoaser/prbs.py``.
The sequencer sends the alternating pattern from driver release to the end of the duty search, because the detector's sign rests on the even bits being high.
The rest of the time the pattern of CTRL is sent.

Comparator capture
------------------

strobe_en is set only in words whose decisions the logic uses.
For the word launched on clk312 rise n, comp0 and comp1 are taken on rise n + 2 by plain flops, because the comparators are timed to that edge with 0.5 ns of setup and hold (Block ports and levels, section Comparator outputs).
A decision is a majority of 16 strobes on consecutive words, high when 9 or more are high.

Bring-up
--------

A write of start to CTRL starts the sequencer from IDLE, DONE or FAIL.
bias_ok can rise during a slow supply ramp before the bias has settled, so start is written only once both supplies are within range.
The driver idles, so both pads sit at vdd with no differential, while both comparators are trimmed through their real inputs (comp0 through the detector).
Each trim is a binary search from the sign bit down, in offset binary, where a high decision keeps the trial bit because a rising trim code raises the trip.
The driver is then released with the tap at its set code, and the duty DAC is searched the same way on comp0, since a rising duty code lowers even minus odd and comp0 is high while even minus odd is positive.
The duty search ends with a walk of one code a step until comp0's decision has turned twice, and the code of the last decision stays on the pins.

Every phase has a time-out or a fixed length in clk312 cycles.

=========== ===== ======= ========================== ====== ========
state       code  driver  ends                       cycles us
=========== ===== ======= ========================== ====== ========
IDLE        0     idle    start                      --     --
BIAS        1     idle    bias_ok, or time-out       2048   6.55
QUIET       2     idle    fixed, detector settles    64     0.20
TRIM0       3     idle    search, or time-out        512    1.64
TRIM1       4     idle    search, or time-out        512    1.64
RELEASE     5     active  fixed                      64     0.20
DUTY_SEARCH 6     active  search, or time-out        1024   3.28
DUTY_WALK   7     active  two turns, or time-out     4096   13.11
DONE        8     active  start                      --     --
FAIL        9     idle    start                      --     --
=========== ===== ======= ========================== ====== ========

The phases after start add up to at most 8320 cycles (26.6 us), under the specification's 50 us for bring-up.
A trim decision waits 16 cycles after a code change and a duty decision 64 cycles (205 ns), because the detector settles in about 100 ns after a duty step.
A trim takes 7 or 8 decisions (about 280 cycles) and the duty search 7 decisions and a walk of usually 2 or 3 more (about 830 cycles).

A search fails, with the cause set in STATUS and the driver left idle, in these cases.

============= ================================================================================
cause         condition
============= ================================================================================
bias          bias_ok not seen within the BIAS time-out, or clk312 dead while bias_ok is low
clock         no status update from clk312 within 255 clk_cfg cycles
trim0, trim1  the search ends at either end of the trim range and one more decision there is
              unchanged (high at +31, low at -32), or the phase times out
duty time-out the duty search or walk times out
duty range    the walk must step past -64 or +63
scan lock     the scan's checker did not lock within 1023 samples
============= ================================================================================

The stage-1 phase is not trained.
The logic has no observable of the c2e edges against ck1g25, and phase_sel does not switch glitch-free for clk312, the logic's own clock.
PHASE therefore holds the host's code, which reaches the pins only while the driver idles (``stage1_phase`` in ``signoff/pending``).

Checker and scan
----------------

comp1 samples the same bit of every word, and because a word is 32 bits, a power of two, the samples of PRBS7 or PRBS31 form the same sequence shifted.
The checker therefore runs the pattern's own recurrence on comp1's samples with these rules.

- It fills its history from the samples at mid threshold and counts only while the history is not all zero, the lock-up state that a stuck-low comparator would match.
- It locks after 127 consecutive samples that the recurrence predicts, and then free-runs, stepping its own prediction once a word whether or not the word was strobed, so neither errors nor pauses in the strobes disturb it.
- It reports a lock time-out after 1023 samples without lock.
- A scan is refused unless CTRL's pattern is PRBS7 or PRBS31, bring-up is done and SCAN_SAMPLES is not zero.

A scan start locks the checker at threshold code 0 and then steps the threshold from -64 to +63.
At each code the first 7 samples are skipped and the errors over SCAN_SAMPLES samples are counted, and the step then holds code, samples compared and error count frozen with no strobes.
The next code starts only when the host acknowledges, and after the acknowledge of code +63 the scan is finished and the threshold returns to 0.

Registers
---------

Addresses are 4 bits and data 16 bits.
A write takes effect on the clk_cfg rise with cfg_write high, and command bits act once for each write of 1.
Writes in the first two clk_cfg cycles after reset release are lost to the reset synchroniser.
Unlisted addresses and bits read 0.

============== ======= ==== ======================================================================
register       address kind fields
============== ======= ==== ======================================================================
CTRL           0x0     rw   0 start (command), 2:1 pattern (reset 1, PRBS7), 3 scan start
                            (command), 4 soft reset (command)
STATUS         0x1     r    3:0 state, 4 done, 5 fail, 6 bias, 7 clock, 8 trim0, 9 trim1,
                            10 duty time-out, 11 duty range, 12 scan lock, 13 bias_ok
TAP            0x2     rw   3:0 code, 15 override
DUTY           0x3     rw   6:0 code, 15 override
TRIM0          0x4     rw   5:0 code, 15 override
TRIM1          0x5     rw   5:0 code, 15 override
THRESH         0x6     rw   6:0 code, 15 override
PHASE          0x7     rw   1:0 code, 15 override
SCAN_SAMPLES   0x8     rw   15:0 samples per step (reset 127)
SCAN_STATE     0x9     rw   read: 6:0 current code, 8 step ready, 9 finished, 10 running,
                            11 lock failed, 12 refused, 13 locked; write: 0 acknowledge
SCAN_COMPARED  0xA     r    15:0 samples compared at the current step
SCAN_ERRORS    0xB     r    15:0 errors at the current step
============== ======= ==== ======================================================================

The code registers read back the code on the pins and the override bit as written.
With override set, DUTY, TRIM0, TRIM1 and THRESH put the written code on the pins in place of the sequencer's or the scan's.
TAP and PHASE always carry the host's code, and with override clear it reaches the pins only while the driver idles, so the sequencer releases the driver at the set tap.
Codes are two's complement except TAP and PHASE.
Soft reset returns the clk312 side to IDLE with every code at 0, the driver idle and the scan stopped, and leaves the registers as written.
It must be written apart from start, which it would cancel.

Clock crossings
---------------

The register side and the clk312 side exchange two bundles, 60 bits of control and 88 bits of status.
Each bundle is copied into a holding register on a request toggle and taken by the other clock when the toggle, through two flops, changes, and a new copy is made only once the acknowledge toggle has come back through two flops.
The holding register is therefore still whenever it is sampled, and no bit of it needs its own synchroniser.
Commands travel as toggles inside the control bundle.
The status that STATUS and SCAN_STATE show lags clk312 by a few cycles of each clock, so done and fail read 0 from a start until clk312 reports the new run, and step ready reads 0 from an acknowledge until clk312 has left that step.
bias_ok has a two-flop synchroniser in each domain.

The clock watchdog counts clk_cfg cycles since the last status update, which needs clk312 to run.
At 255 it sets clock and fail in STATUS, and a dead clk312 with bias_ok low also sets bias, since a dead bias stops the dividers.
There is no assumption on the ratio of the two clocks.

Bench
-----

The logic bench (``python3 -m hoaser.logic``, bench ``logic`` of ``signoff/hoaser.toml``) compiles ``rtl/`` in Icarus and runs the cocotb cases of ``tests/logic/logic_cases.py`` against the bit-by-bit model's plant (``model.plant``).
The harness (``hoaser/harness.py``) drives both clocks, the register bus as a host would, and both comparator inputs.
Each strobed word is given to the plant with the codes on the pins, and the plant's decisions reach the comparator pins on the clk312 fall before rise n + 2.
It prints ``tests`` and ``failures``, counting every failed case, and exits non-zero when Icarus or cocotb is missing, the build fails or the results file is absent.

The cases take their parameters from the files that ``python3 -m hoaser.characterise --write`` made on the schematic at each corner, in ``tests/cases/params`` for the lane's 45/55 clock.
For a 45/55 clock of the other sign only the duty decks were run (``--blocks duty --clock-duty 0.45``, in ``tests/cases/params_45``), and their duty figures replace the others, as in the model bench.
Those files leave the threshold step and comp1's sampling phase to the monitor bench, so the cases fill them from ``tests/cases/logic/monitor.json``, whose figures are provisional (the threshold step of the port list and the sampling phase of an earlier CI run), and the parameter set's source says so.

=============================== =================================================================
case                            pass condition
=============================== =================================================================
reset_leaves_no_unknown         every output 0 or 1 under reset before any clock edge, for 300
                                cycles after release, and every register readable
bringup (8 cases)               done within 50 us at each corner's parameters with the 45/55 clock
                                of each sign, each trim within 1.5 steps of its comparator's
                                offset, even minus odd within one DAC step plus one trim step
                                through the detector plus 0.5 ps, the tap at its set code
bringup_negative_offsets        the same with both offsets of the other sign
offset_beyond_trim (2 cases)    comp0 12 mV past +31 and comp1 14 mV past -32 fail with trim0 and
                                trim1 as the only cause, driver idle
duty_beyond_range (2 cases)     a clock error 15 ps past either end of the DAC fails with duty
                                range, the code at that end
duty_walk_times_out             comp0 held high from the end of the duty search fails with duty
                                time-out within 50 us, short of the top code
bias_never_ok                   fail with bias within 50 us
clk312_never_runs               clock, bias and fail in STATUS
clk312_stops                    clock and fail after a clock that dies once bring-up is done
comp1_stuck (2 cases)           comp1 stuck low or high after bring-up: lock time-out, no step
scan_freezes_until_acknowledged PRBS7 scan, code, count and errors unchanged 1 us after a step,
                                thr1 at the step's code, no errors within 40 mV of the eye's
                                edge, at least a quarter wrong 40 mV outside it
scan_on_prbs31                  the same eye on PRBS31
scan_refused_without_prbs       refused before bring-up, and on the host and alternating patterns
patterns_follow_the_lane        PRBS7 and PRBS31 equal to ``hoaser/prbs.py`` over 3200 bits, the
                                alternating pattern 1010 from bit 0, no strobe_en while idle
host_pattern_on_clk_word        60 host words launched 0.3 ns and 2.9 ns after the clk_word rise
(2 cases)                       come out whole, low half first, in the lane's serial order
soft_reset_and_restart          soft reset during the trims returns to IDLE with the driver idle,
                                and a new start completes
overrides_reach_the_pins        overridden codes on the pins and in the registers
=============================== =================================================================

No case reaches a time-out of TRIM0, TRIM1 or DUTY_SEARCH, because each search takes a fixed number of decisions well inside its limit.

The logic bench's run on commit 9e66f00 (``signoff sim``, the model on parameters characterised on the schematic) passed all 28 cases in 43.8 CPU seconds.
Bring-up took 4.69 to 4.70 us from reset release at every corner and clock sign, as read by polling STATUS every 200 ns.
The even minus odd left at the duty code found is worked out from the parameter file's duty figures.

========== ====== ===== ===== ==== ========================
corner     clock  trim0 trim1 duty even minus odd left (ps)
========== ====== ===== ===== ==== ========================
tt         0.55   -1    0     -15  -0.15
ss_hot     0.55   -1    0     -18  0.54
ss_cold    0.55   -1    0     -17  -0.45
ff_cold    0.55   -1    0     -12  -0.08
tt         0.45   -1    0     16   0.06
ss_hot     0.45   -1    0     18   -0.17
ss_cold    0.45   -1    0     19   -0.44
ff_cold    0.45   -1    0     15   -0.33
========== ====== ===== ===== ==== ========================

Training runner
---------------

``hoaser.training.train(params, folder, pattern="prbs7", scan=False, tap=5, phase=0)`` brings the logic up on the model for the benches that use its codes.
It compiles the logic in its folder, runs ``hoaser/training_case.py`` there with the parameter set, and reads the result file that the case writes.
It returns done, fail, cause, the bring-up time from reset release (read by polling STATUS every 200 ns), the codes on the pins, the trace of trim, duty and phase codes at each change, and with a scan each step's code, samples compared and errors.
A compile failure, a crash, a bring-up that is neither done nor failed after 60 us, and a missing or garbled result file raise.
