Duty correction
===============

The last 2:1 stage of tx_final runs at half rate, so a clock whose two phases differ makes the even bits (those that the main mux takes from ``a`` while ck5_p is low) longer or shorter than the odd ones.
The duty DAC in the clock buffer moves current between the two sides of its first stage, and the logic sets the DAC's code so that even minus odd at the pad is zero.

Loop
----

The duty detector low-passes the pad into ``det_p`` and ``det_n``, and comp0 decides the sign of its output on every strobe.
While the driver sends the alternating pattern, the detector settles to the pad's mean, which is the detector's gain times even minus odd plus the pad's static offset.
The sequencer trims comp0 first, with the driver idle so that both pads sit at vdd, then releases the driver with the tap at its set code and sends the alternating pattern.
It searches the duty code on majorities of 16 strobes, with a binary search over the seven bits and then a walk of one code at a time that ends when the decision has turned twice.

Both searches end next to a zero, not on it.
The trim search keeps the highest code whose majority is still high, so it leaves up to one trim code (about 2.5 mV) of comp0's offset, and the walk stops on either of the two duty codes around comp0's turning point.

Even/odd budget
---------------

The specification allows 6 ps of even minus odd at the pad after correction.
Four errors move the loop's end point away from zero, and each is turned into picoseconds at the detector's gain.

===================== =====================================================================================
term                  cause
===================== =====================================================================================
comp0 offset          what the trim leaves of comp0's offset, read through the detector
detector ripple       the 5 GHz that the detector leaves on its output, seen by a strobe at any phase
half a DAC step       the walk ends next to the zero, and may end a whole step from it
pad offset            the trim runs with the driver idle, so it never sees the pad's own offset when driving
===================== =====================================================================================

The plan allots 3 mV to comp0's trimmed offset (2 ps at 1.5 mV/ps), 1 mV to ripple (0.7 ps) and half a code (0.5 ps).
The table gives each term from the duty bench's own run at each corner with the lane's clock (CI run of commit 8645134, schematic), taken from the parameters that its block decks measured and the trim code that the logic found on the model.
Each term is a magnitude, and the total adds them.

==================== ==== ====== ======= =======
term                 tt   ss_hot ss_cold ff_cold
==================== ==== ====== ======= =======
comp0 offset (ps)    1.35 1.00   1.62    1.65
detector ripple (ps) 0.34 0.23   0.24    0.52
half a DAC step (ps) 0.70 0.62   0.61    0.79
pad offset (ps)      0.00 0.00   0.00    0.00
total (ps)           2.40 1.85   2.47    2.95
==================== ==== ====== ======= =======

comp0's offset in these runs is the nominal offset of the schematic, which the trim search leaves at one code.
Mismatch moves it further: the comparator bench's trimmed offset over its 20 fixed-seed samples is 0.075 to 3.225 mV at tt and 0.075 to 2.925 mV at ss_hot (CI run of commit 8645134, schematic), which at 1.47 mV/ps is up to 2.2 ps, a little over the 2 ps allotted in one sample at tt.
At ff_cold the terms leave 3.0 ps of the 6 ps, the least of the four corners (2.3 ps if the walk stops a whole step from the zero), for the model's error against the transistors, which the duty bench measures directly.

Duty bench
----------

The duty bench (``hoaser/duty.py``) runs once for each corner and clock sign, the lane's 45/55 clock for the row ``even_odd`` and the other sign (``duty_in`` 0.45) for ``even_odd_swapped``.
It characterises the driver, the duty DAC, the detector and both comparators with ``hoaser.characterise`` at that clock, trains the logic on the model in Icarus with the lane's tap code (5), and then runs tx_final, the driver and the detector on transistors at the duty code that the logic found and at code 0.
The transistor decks hold the supplies and start from an operating point with tx_final's latches set, a and b from stage-2 muxes, ck5 loaded by the first divider and both strobe cells' followers, and the channel, quiet aggressors and far ends on the pad.
Even minus odd is read over eight periods of the pad's 1010 pattern from 0.6 ns.

Bring-up reads comp1 only while the driver idles, so the bench trains on the model's bring-up plant (``BringupPlant`` in ``model/plant.py``), which takes neither comp1's sampling phase nor its threshold step, which only the monitor bench measures.

The figures are from the duty bench's runs on the schematic in the CI run of commit 8645134.
The model's figure is even minus odd that the model predicts at the same code, the raw error plus the change of each bit set.

=========================================== ====== ====== ======= =======
figure                                      tt     ss_hot ss_cold ff_cold
=========================================== ====== ====== ======= =======
duty code, lane's clock                     -15    -18    -17     -12
comp0 trim code, lane's clock               -1     -1     -1      -1
even minus odd at code 0 (ps), lane's clock -21.99 -21.46 -22.03  -23.28
model at the code (ps), lane's clock        -0.62  +0.14  -0.76   -0.35
transistors at the code (ps), lane's clock  -1.10  +0.56  -1.91   -3.53
CPU: block decks (s), lane's clock          151    295    178     159
CPU: training (s), lane's clock             9      10     9       10
CPU: pad decks (s), lane's clock            36     24     50      36
CPU: bench (s), lane's clock                196    330    238     207
duty code, other sign                       +16    +18    +19     +14
comp0 trim code, other sign                 -1     -1     -1      -1
even minus odd at code 0 (ps), other sign   +21.98 +21.52 +22.15  +23.26
model at the code (ps), other sign          -0.04  -0.24  -0.50   +0.89
transistors at the code (ps), other sign    -0.23  -0.49  -0.44   +0.37
CPU: block decks (s), other sign            150    252    171     157
CPU: training (s), other sign               8      9      10      7
CPU: pad decks (s), other sign              28     24     41      33
CPU: bench (s), other sign                  187    286    222     199
=========================================== ====== ====== ======= =======

Every figure is inside the 6 ps of ``even_odd`` and ``even_odd_swapped``, the largest 3.53 ps at ff_cold with the lane's clock.
The CPU figures come from a CI run on eight cores that its own benches kept busy.
The bench took 217 to 344 CPU s a corner and sign against the 150 s allotted to it, of which the block decks took 171 to 313 s, the training 7 to 10 s and the pad decks 21 to 43 s.

Model against transistors
-------------------------

The model takes even minus odd at a code as the raw error plus the change of each bit set alone.
At ff_cold that sum misses the transistors by 3.2 ps at code -12, and the logic trained on the model stops there, where the transistors' zero lies between codes -14 (-0.32 ps) and -15 (+1.25 ps).
The pad deck itself shows that the changes do not add: at ff_cold with the lane's clock it reads -23.28 ps at code 0, -29.17 ps with bit 2 alone, -46.00 ps with bit 4, -69.02 ps with bit 5 and +73.91 ps with the sign bit, whose sum for code -12 is -0.44 ps, and -3.53 ps at code -12 itself.
Near the zero the sign bit's 97 ps nearly cancels bits 5 and 4, so a few percent of departure from the sum is a few picoseconds.
At the other corners the model and the transistors differ by 0.2 to 0.9 ps at the code that the logic found.
The product's loop closes on the detector and comp0, not on this sum, so the error lies in the codes that the benches take from the model.
A model that takes the DAC's curve at codes near the zero was not tried.

The tap code does not move even minus odd at the pad: copies of the tt pad deck at code -16 read 0.244 ps with the tap at 0 and 0.246 ps at 5, from 0.6 to 1.2 ns.
