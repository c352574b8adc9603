.subckt strobe s_p s_n ck2g5_p ck2g5_n ck5_p ck5_n strobe_p strobe_n vgn vcas vdd gnd

* every latch: nx=1 pairs on one unit tail, 900 ohm loads for 250 mV, which keeps
* vbc of the cross pair under 0.3 v at ff_cold; the tails sit on the clock pairs
* without a cascode

* clock followers
* 50 uA is enough at 2.5 GHz
xqf2p vdd ck2g5_p c2_p gnd npn13G2 Nx=1
xqf2n vdd ck2g5_n c2_n gnd npn13G2 Nx=1
xrf2p c2_p gnd gnd rppd w=0.5u l=58u
xrf2n c2_n gnd gnd rppd w=0.5u l=58u
* 100 uA for the 100 ps phases of ck5
xqf5p vdd ck5_p c5_p gnd npn13G2 Nx=1
xqf5n vdd ck5_n c5_n gnd npn13G2 Nx=1
xrf5p c5_p gnd gnd rppd w=0.5u l=28u
xrf5n c5_n gnd gnd rppd w=0.5u l=28u
xwc2p c2_p gnd cparasitic c=10f
xwc2n c2_n gnd cparasitic c=10f
xwc5p c5_p gnd cparasitic c=15f
xwc5n c5_n gnd cparasitic c=15f

* ck2g5 master, open while ck2g5 is low
xql1d1 m_n s_p l1_ed gnd npn13G2 Nx=1
xql1d2 m_p s_n l1_ed gnd npn13G2 Nx=1
xql1h1 m_n m_p l1_eh gnd npn13G2 Nx=1
xql1h2 m_p m_n l1_eh gnd npn13G2 Nx=1
xql1c1 l1_ed c2_n l1_t gnd npn13G2 Nx=1
xql1c2 l1_eh c2_p l1_t gnd npn13G2 Nx=1
xml1 l1_t vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
xrl1p vdd m_p gnd rppd w=1u l=3.3u
xrl1n vdd m_n gnd rppd w=1u l=3.3u
xwl1p m_p gnd cparasitic c=5f
xwl1n m_n gnd cparasitic c=5f

* ck2g5 slave, a changes on the ck2g5 rise
xql2d1 a_n m_p l2_ed gnd npn13G2 Nx=1
xql2d2 a_p m_n l2_ed gnd npn13G2 Nx=1
xql2h1 a_n a_p l2_eh gnd npn13G2 Nx=1
xql2h2 a_p a_n l2_eh gnd npn13G2 Nx=1
xql2c1 l2_ed c2_p l2_t gnd npn13G2 Nx=1
xql2c2 l2_eh c2_n l2_t gnd npn13G2 Nx=1
xml2 l2_t vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
xrl2p vdd a_p gnd rppd w=1u l=3.3u
xrl2n vdd a_n gnd rppd w=1u l=3.3u
xwl2p a_p gnd cparasitic c=5f
xwl2n a_n gnd cparasitic c=5f

* ck5 master; a settled 100 ps before the ck5 rise it samples
xql3d1 r_n a_p l3_ed gnd npn13G2 Nx=1
xql3d2 r_p a_n l3_ed gnd npn13G2 Nx=1
xql3h1 r_n r_p l3_eh gnd npn13G2 Nx=1
xql3h2 r_p r_n l3_eh gnd npn13G2 Nx=1
xql3c1 l3_ed c5_n l3_t gnd npn13G2 Nx=1
xql3c2 l3_eh c5_p l3_t gnd npn13G2 Nx=1
xml3 l3_t vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
xrl3p vdd r_p gnd rppd w=1u l=3.3u
xrl3n vdd r_n gnd rppd w=1u l=3.3u
xwl3p r_p gnd cparasitic c=5f
xwl3n r_n gnd cparasitic c=5f

* ck5 slave, b changes on the ck5 rise
xql4d1 b_n r_p l4_ed gnd npn13G2 Nx=1
xql4d2 b_p r_n l4_ed gnd npn13G2 Nx=1
xql4h1 b_n b_p l4_eh gnd npn13G2 Nx=1
xql4h2 b_p b_n l4_eh gnd npn13G2 Nx=1
xql4c1 l4_ed c5_p l4_t gnd npn13G2 Nx=1
xql4c2 l4_eh c5_n l4_t gnd npn13G2 Nx=1
xml4 l4_t vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
xrl4p vdd b_p gnd rppd w=1u l=3.3u
xrl4n vdd b_n gnd rppd w=1u l=3.3u
xwl4p b_p gnd cparasitic c=5f
xwl4n b_n gnd cparasitic c=5f

* x is b half a ck5 period later, open while ck5 is low
xql5d1 x_n b_p l5_ed gnd npn13G2 Nx=1
xql5d2 x_p b_n l5_ed gnd npn13G2 Nx=1
xql5h1 x_n x_p l5_eh gnd npn13G2 Nx=1
xql5h2 x_p x_n l5_eh gnd npn13G2 Nx=1
xql5c1 l5_ed c5_n l5_t gnd npn13G2 Nx=1
xql5c2 l5_eh c5_p l5_t gnd npn13G2 Nx=1
xml5 l5_t vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
xrl5p vdd x_p gnd rppd w=1u l=3.3u
xrl5n vdd x_n gnd rppd w=1u l=3.3u
xwl5p x_p gnd cparasitic c=5f
xwl5n x_n gnd cparasitic c=5f

* x followers for the lower level of the gate
* 60 uA, one base each
xqfxp vdd x_p xl_p gnd npn13G2 Nx=1
xqfxn vdd x_n xl_n gnd npn13G2 Nx=1
xrfxp xl_p gnd gnd rppd w=0.5u l=46u
xrfxn xl_n gnd gnd rppd w=0.5u l=46u

* strobe = b and not x
* high from the ck5 rise that takes b to the fall that takes x, exactly one ck5 phase
xqgu1 gate_n b_p g_e gnd npn13G2 Nx=1
xqgu2 gate_p b_n g_e gnd npn13G2 Nx=1
xqgl1 g_e xl_n g_t gnd npn13G2 Nx=1
xqgl2 g_c xl_p g_t gnd npn13G2 Nx=1
* a cascode at vdd stands in for the upper level, which x bypasses: without it the lower
* device held 1.70 v while x was low at ss_cold
xqgc gate_p vdd g_c gnd npn13G2 Nx=1
* 100 uA into 2.2k, a slow gate that the delay stages below sharpen again
xmg g_t vgn gnd gnd sg13_lv_nmos w=2u l=0.5u
xrgp vdd gate_p gnd rppd w=0.5u l=4.1u
xrgn vdd gate_n gnd rppd w=0.5u l=4.1u
xwgp gate_p gnd cparasitic c=5f
xwgn gate_n gnd cparasitic c=5f

* delay stages
* the comparator decides on the pad as it was some 40 to 65 ps before its strobe's crossing,
* which put its sampling instant half a bit early; three unit stages, each with a 3 um mim cap
* on its loads, move the strobe later by about half a bit
xqd1p d1_n gate_p d1_e gnd npn13G2 Nx=1
xqd1n d1_p gate_n d1_e gnd npn13G2 Nx=1
xqd1c d1_e vcas d1_t gnd npn13G2 Nx=1
xmd1 d1_t vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
xrd1p vdd d1_p gnd rppd w=1u l=3.3u
xrd1n vdd d1_n gnd rppd w=1u l=3.3u
xcd1p d1_p gnd cap_cmim w=3u l=3u
xcd1n d1_n gnd cap_cmim w=3u l=3u

xqd2p d2_n d1_p d2_e gnd npn13G2 Nx=1
xqd2n d2_p d1_n d2_e gnd npn13G2 Nx=1
xqd2c d2_e vcas d2_t gnd npn13G2 Nx=1
xmd2 d2_t vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
xrd2p vdd d2_p gnd rppd w=1u l=3.3u
xrd2n vdd d2_n gnd rppd w=1u l=3.3u
xcd2p d2_p gnd cap_cmim w=3u l=3u
xcd2n d2_n gnd cap_cmim w=3u l=3u

xqd3p d3_n d2_p d3_e gnd npn13G2 Nx=1
xqd3n d3_p d2_n d3_e gnd npn13G2 Nx=1
xqd3c d3_e vcas d3_t gnd npn13G2 Nx=1
xmd3 d3_t vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
xrd3p vdd d3_p gnd rppd w=1u l=3.3u
xrd3n vdd d3_n gnd rppd w=1u l=3.3u
xcd3p d3_p gnd cap_cmim w=3u l=3u
xcd3n d3_n gnd cap_cmim w=3u l=3u

* output stage
* two units and 450 ohm loads drive the comparator input and its route
xqop strobe_n d3_p o_e gnd npn13G2 Nx=2
xqon strobe_p d3_n o_e gnd npn13G2 Nx=2
* the emitters follow the gate high level, so an npn on vcas shields the lv tail
xqoc o_e vcas o_t gnd npn13G2 Nx=2
xmo o_t vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=2
xrop vdd strobe_p gnd rppd w=2u l=3.3u
xron vdd strobe_n gnd rppd w=2u l=3.3u
xwop strobe_p gnd cparasitic c=10f
xwon strobe_n gnd cparasitic c=10f
.ends strobe
