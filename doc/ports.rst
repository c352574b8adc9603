Block ports and levels
======================

Every leaf block is one ``.subckt`` in ``cells/NAME.spice`` with the name of its file.
Levels above the leaves (mux2, stages, tree, lane) are in ``levels/`` and are included by the decks.
Ports come in the order given here, signals first, then bias, then supplies.

Supplies and levels
-------------------

========== ======== =====================================================
net        nominal  use
========== ======== =====================================================
vdd        2.5 V    npn13G2 logic, driver, comparators, bias
vdd_lv     1.2 V    sg13_lv CMOS (cdiv4, ser4, cml2cmos, c2e inputs, DACs)
gnd        0 V      common ground and substrate
========== ======== =====================================================

Both supplies move 5% with the corner (2.375 to 2.625 V and 1.14 to 1.26 V), and the temperature runs from -40 to 105 C.

Every CML signal between blocks is a differential pair ``NAME_p``/``NAME_n`` at collector level.
The high level is vdd and the low level is at most 0.3 V below it.
The latches and muxes of the tree swing about 215 mV and the dividers about 240 mV, tx_final's ck5 swings 250 mV and its dmain and dtap 200 to 240 mV, and the strobe about 225 mV, because upper pairs with their bases at collector level see the swing as Vbc.
A block that needs a lower level for a gated pair makes it with its own emitter followers.
CMOS signals swing from gnd to vdd_lv.
Digital codes are separate pins, bit 0 first (``duty0`` to ``duty6``).

Device limits hold at every corner and at 2.625 V and 105 C.
The npn13G2 ratings are those of the SG13G2 process specification (section 3.1), where one emitter unit is 0.07 x 0.9 um.

=============================== ========== ==================================================
quantity                        limit      rating
=============================== ========== ==================================================
sg13_lv, any two terminals      1.32 V
npn13G2 Vce                     1.6 V      BVCEO typical, base open (minimum 1.4 V)
npn13G2 Vbc                     +0.3 V
npn13G2 emitter above base      1.0 V      BVEBO minimum
npn13G2 collector current       3.5 mA     ICMAX of one emitter unit, times Nx and m
=============================== ========== ==================================================

Single-level pairs can see emitters up to 1.9 V (inputs at vdd, 2.625 V, 105 C), so their lv tails sit under npn cascodes.

The Vce limit rests on the typical BVCEO.
BVCEO is rated with the base open, where the holes that avalanche multiplication makes at the collector junction can only leave through the emitter junction, and the current gain multiplies them.
A transistor whose emitter current is set by a sink and whose base sits on a resistance far below its own r\ :sub:`pi` passes those holes out of the base, so its collector current stays at the sink's and its breakdown lies well above BVCEO, toward BVCBO (3.8 V minimum).
Every npn13G2 of the lane over 1.4 V is of that kind or carries no current (the dumps of an active driver and comp's ``xqw1``), which is why the 1.6 V limit stands.
The model shows the avalanche current at ff_cold: the tap sinks at 1.52 to 1.53 V carry 112 uA on 0.005 to 0.011 uA of base current, where a current gain of about 900 (bias devices at 1.1 to 1.2 V in the same run) would need 0.12 uA, so about 0.11 uA already leaves each base through its 4.8 kohm.

The limits bench lists every npn13G2 over 1.4 V with the small-signal resistance that looks out of its base at the operating point, with resistors at their operating values, every other npn13G2 as its gm and base conductance, and MOSFETs open.
The table gathers those lists from its runs on the schematic at tt, ss_cold, ff_cold and ff_cold with 105 C (at ss_hot no device is over 1.4 V).

============================== ========================================= ================================ ===============
devices                        role                                      largest Vce                      base sees
============================== ========================================= ================================ ===============
driver xq_sink_tap0 to 3       tap dump sinks, driver idle               1.526 V (ff_cold)                4.8 to 5.9 kohm
driver xq_dump_sink            main dump sink, driver idle               1.503 V (ff_cold)                4.8 to 5.9 kohm
driver xq_dump_main_a and b    main dump, off with the driver active     1.484 V (ff_cold)                459 to 560 ohm
driver xq_dump_tap0 to 3       tap dumps, off with the driver active     1.452 V (ff_cold)                1.9 to 2.3 kohm
comp0 and comp1 xqmt           master hold tail, dump side               1.475 V (ss_cold)                245 to 347 ohm
comp0 and comp1 xqw1           wide swing stage, off at both reads       1.437 V (ss_cold)                643 to 645 ohm
strobe0 and strobe1 cascodes   xqd1c to xqd3c and xqoc, on vcas          1.437 V (ff_cold, 105 C)         30 ohm
============================== ========================================= ================================ ===============

Bias
----

The bias block makes two voltages that every tail uses.

====== ===========================================================================================
net    meaning
====== ===========================================================================================
vgn    gate of an sg13_lv_nmos tail; the unit device (w=5u l=0.5u) carries 250 uA with Vds >= 0.3 V
vcas   base of an npn13G2 cascode over an lv tail, about Vbe + 0.45 V, so the tail sees about 0.45 V
====== ===========================================================================================

A tail of k times 250 uA is k unit devices in parallel (``m=k``).
The unit current follows 1/R of rppd and holds I R over temperature, so a swing of I times an rppd load holds within 3% over the res corners and from -40 to 105 C.
vcas is held by a shunt npn and moves about 44 ohm times its load current, so the cascode bases on it must draw well under 1 mA in all.

Blocks
------

========== =============================================================================== ==========================================================
block      ports                                                                           function
========== =============================================================================== ==========================================================
bias       vgn vcas bias_ok vdd vdd_lv gnd                                                 tail references, bias_ok (CMOS), valid once
                                                                                           both supplies are within range
cdiv4      clk1g25 clk312 vdd_lv gnd                                                       CMOS divide by 4
ser4       d0 d1 d2 d3 clk1g25 clk312 q vdd_lv gnd                                         loads d on the clk312 fall, shifts d0 out first on clk1g25
phase_sel  q_p q_n qm_p qm_n phase0 phase1 ck_p ck_n vgn vcas vdd vdd_lv gnd               CML select of one of the second divider's four
                                                                                           phases; code k launches k quarter periods after qm
cml2cmos   ck1g25_p ck1g25_n clk1g25 vdd vdd_lv gnd                                        CML clock to a CMOS clock for 9 ser4 and cdiv4,
                                                                                           driven in the lane from phase_sel
c2e        q d_p d_n vgn vcas vdd vdd_lv gnd                                               CMOS bit to CML, d_p high when q is high
ecl_latch  d_p d_n ck_p ck_n q_p q_n vgn vdd gnd                                           transparent while ck_p is high, holds while low
ecl_mux    a_p a_n b_p b_n s_p s_n y_p y_n vgn vdd gnd                                     y = a while s_p is high, else b
div2       ck_p ck_n q_p q_n qm_p qm_n vgn vdd gnd                                         master-slave divide by 2, toggles on the ck_p rise;
                                                                                           qm is the master through followers, a quarter
                                                                                           period ahead of q
tx_final   ck5in_p ck5in_n a_p a_n b_p b_n duty0..duty6 dmain_p dmain_n dtap_p dtap_n      clock buffer with duty DAC, retiming latches,
           ck5_p ck5_n vgn vcas vdd vdd_lv gnd                                             main mux and post-cursor mux
cml_driver dmain_p dmain_n dtap_p dtap_n tap0..tap3 idle txp txn vgn vcas vdd vdd_lv gnd   12 mA main, 0 to 4.5 mA post-cursor, idle, 50 ohm
                                                                                           rppd to vdd a side, pad ESD and capacitance
duty_det   txp txn det_p det_n gnd                                                         two-pole RC low-pass of the pad
comp       in_p in_n strobe_p strobe_n trim0..trim5 thr0..thr6 out vgn vcas vdd vdd_lv gnd decides on the strobe_p rise, holds until the next strobe
strobe     s_p s_n ck2g5_p ck2g5_n ck5_p ck5_n strobe_p strobe_n vgn vcas vdd gnd          one ck5 pulse each time s goes high
========== =============================================================================== ==========================================================

Serial order
------------

Every mux2 (``levels/mux2.spice``) takes a and b on the same rise of its select clock and sends a first, then b.
Stage 1 has mux m\ :sub:`i` on lanes i and i + 4, stage 2 has n0 on m0 and m2 and n1 on m1 and m3, and the final stage has a on n0 and b on n1.
Serial bit p of every byte therefore comes from lane p, and ser4 lane L carries word bits L, L + 8, L + 16 and L + 24 on d0 to d3.
Lane 8 carries strobe_en.

Comparator outputs
------------------

Both comparators decide once for every word that the logic launches with strobe_en set.
strobe_en is set on lane 8 input d2 alone, so stage 1 retimes it two ck1g25 periods after the word's first bit and each strobe cell passes one ck5 pulse.
On d0, d1 or d3 the strobe would move by whole ck1g25 periods and keep comp1's sampling phase, but the outputs would change closer to a clk312 rise.
The logic captures comp0 and comp1 as follows.

=============== ==================================================================================
item            requirement
=============== ==================================================================================
strobe_en       lane 8, input d2, of the word launched on clk312 rise n
capture edge    clk312 rise n + 2
setup           every output change of that decision at least 0.5 ns before rise n + 2 (row
                ``capture_setup``)
hold            no output change of the next decision earlier than 0.5 ns after rise n + 2 (row
                ``capture_hold``)
=============== ==================================================================================

Both rows hold for every output change of the lane bench's data run and for decisions at 1 mV of overdrive of either sign, where the comparator is slowest.
In the lane bench's runs at the four corners (schematic) the worst setup is 1.64 ns (ss_cold) and the worst hold 1.29 ns (ff_cold).

Codes
-----

===== ===== ===================================================================
code  bits  meaning
===== ===== ===================================================================
duty  7     two's complement, -64 to +63, 1.1 to 1.6 ps of even/odd a code; a rising
            code lengthens ck5_p's high phase, so even minus odd falls; code 0
            leaves a 50/50 clock as it is, the lane's 45/55 clock is corrected
            between code -19 and -15, and a 45/55 clock of the other sign
            between +15 and +19
tap   4     post-cursor current in 0.3 mA steps, 0 to 4.5 mA, from four binary
            segments; it is changed only while the driver idles
trim  6     two's complement, -32 to +31, about 2.5 mV a code at the comparator input
            (2.2 at ss_hot to 2.8 at ff_cold); a rising code raises the trip
thr   7     two's complement, 6.3 mV a code of threshold at the comparator input
idle  1     high steers both driver tails into vdd through dump transistors, so
            both pads carry no current and sit at vdd
phase 2     unsigned; selects the clock that launches ser4 (0 = qm, 1 = q, 2 and
            3 their complements), chosen at each corner to put stage 1's sample
            mid-bit; it is changed only while the driver idles
===== ===== ===================================================================

The even bits are the ones the main mux takes from a, while ck5_p is low.
