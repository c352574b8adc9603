.subckt lane ck5in_p ck5in_n
+ d0_0 d0_1 d0_2 d0_3 d1_0 d1_1 d1_2 d1_3 d2_0 d2_1 d2_2 d2_3
+ d3_0 d3_1 d3_2 d3_3 d4_0 d4_1 d4_2 d4_3 d5_0 d5_1 d5_2 d5_3
+ d6_0 d6_1 d6_2 d6_3 d7_0 d7_1 d7_2 d7_3 d8_0 d8_1 d8_2 d8_3
+ duty0 duty1 duty2 duty3 duty4 duty5 duty6 tap0 tap1 tap2 tap3 idle
+ trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ thr1_0 thr1_1 thr1_2 thr1_3 thr1_4 thr1_5 thr1_6 phase0 phase1
+ txp txn clk312 comp0 comp1 bias_ok vdd vdd_lv gnd

* bias
xbias vgn vcas bias_ok vdd vdd_lv gnd bias

* clock buffer, final stage and driver
xfinal ck5in_p ck5in_n n0_p n0_n n1_p n1_n duty0 duty1 duty2 duty3 duty4 duty5 duty6
+ dmain_p dmain_n dtap_p dtap_n ck5_p ck5_n vgn vcas vdd vdd_lv gnd tx_final
xdriver dmain_p dmain_n dtap_p dtap_n tap0 tap1 tap2 tap3 idle txp txn vgn vcas vdd vdd_lv gnd cml_driver

* dividers
xdiv5 ck5_p ck5_n ck2g5_p ck2g5_n quadrature5_p quadrature5_n vgn vdd gnd div2
xdiv2g5 ck2g5_p ck2g5_n ck1g25_p ck1g25_n quadrature1g25_p quadrature1g25_n vgn vdd gnd div2
* the cmos path starts on one of the four phases of the second divider, chosen at each corner
* so that the stage-1 sampling rise falls in the middle of the c2e data eye
xphase ck1g25_p ck1g25_n quadrature1g25_p quadrature1g25_n phase0 phase1 launch_p launch_n
+ vgn vcas vdd vdd_lv gnd phase_sel
xcmos launch_p launch_n clk1g25 vdd vdd_lv gnd cml2cmos
xcdiv clk1g25 clk312 vdd_lv gnd cdiv4

* serialisers, lane 8 carries strobe_en
xser0 d0_0 d0_1 d0_2 d0_3 clk1g25 clk312 q0 vdd_lv gnd ser4
xser1 d1_0 d1_1 d1_2 d1_3 clk1g25 clk312 q1 vdd_lv gnd ser4
xser2 d2_0 d2_1 d2_2 d2_3 clk1g25 clk312 q2 vdd_lv gnd ser4
xser3 d3_0 d3_1 d3_2 d3_3 clk1g25 clk312 q3 vdd_lv gnd ser4
xser4 d4_0 d4_1 d4_2 d4_3 clk1g25 clk312 q4 vdd_lv gnd ser4
xser5 d5_0 d5_1 d5_2 d5_3 clk1g25 clk312 q5 vdd_lv gnd ser4
xser6 d6_0 d6_1 d6_2 d6_3 clk1g25 clk312 q6 vdd_lv gnd ser4
xser7 d7_0 d7_1 d7_2 d7_3 clk1g25 clk312 q7 vdd_lv gnd ser4
xser8 d8_0 d8_1 d8_2 d8_3 clk1g25 clk312 q8 vdd_lv gnd ser4

* cmos to cml
xc2e0 q0 l0_p l0_n vgn vcas vdd vdd_lv gnd c2e
xc2e1 q1 l1_p l1_n vgn vcas vdd vdd_lv gnd c2e
xc2e2 q2 l2_p l2_n vgn vcas vdd vdd_lv gnd c2e
xc2e3 q3 l3_p l3_n vgn vcas vdd vdd_lv gnd c2e
xc2e4 q4 l4_p l4_n vgn vcas vdd vdd_lv gnd c2e
xc2e5 q5 l5_p l5_n vgn vcas vdd vdd_lv gnd c2e
xc2e6 q6 l6_p l6_n vgn vcas vdd vdd_lv gnd c2e
xc2e7 q7 l7_p l7_n vgn vcas vdd vdd_lv gnd c2e
xc2e8 q8 s_p s_n vgn vcas vdd vdd_lv gnd c2e

* mux tree
xstage1 l0_p l0_n l1_p l1_n l2_p l2_n l3_p l3_n l4_p l4_n l5_p l5_n l6_p l6_n l7_p l7_n s_p s_n
+ ck1g25_p ck1g25_n m0_p m0_n m1_p m1_n m2_p m2_n m3_p m3_n so_p so_n vgn vdd gnd stage1
* stage 2 takes its inputs on the ck2g5 fall, half a period after stage 1 changes them
xstage2 m0_p m0_n m1_p m1_n m2_p m2_n m3_p m3_n ck2g5_n ck2g5_p n0_p n0_n n1_p n1_n vgn vdd gnd stage2

* duty detector and comparator 0
xdet txp txn det_p det_n gnd duty_det
xstrobe0 so_p so_n ck2g5_p ck2g5_n ck5_p ck5_n strobe0_p strobe0_n vgn vcas vdd gnd strobe
xcomp0 det_p det_n strobe0_p strobe0_n trim0_0 trim0_1 trim0_2 trim0_3 trim0_4 trim0_5
+ gnd gnd gnd gnd gnd gnd gnd comp0 vgn vcas vdd vdd_lv gnd comp

* margin monitor
xstrobe1 so_p so_n ck2g5_p ck2g5_n ck5_p ck5_n strobe1_p strobe1_n vgn vcas vdd gnd strobe
xcomp1 txp txn strobe1_p strobe1_n trim1_0 trim1_1 trim1_2 trim1_3 trim1_4 trim1_5
+ thr1_0 thr1_1 thr1_2 thr1_3 thr1_4 thr1_5 thr1_6 comp1 vgn vcas vdd vdd_lv gnd comp

* route loads
xw_ck5_p ck5_p gnd cparasitic c=40f
xw_ck5_n ck5_n gnd cparasitic c=40f
xw_ck2g5_p ck2g5_p gnd cparasitic c=30f
xw_ck2g5_n ck2g5_n gnd cparasitic c=30f
xw_ck1g25_p ck1g25_p gnd cparasitic c=20f
xw_ck1g25_n ck1g25_n gnd cparasitic c=20f
xw_quadrature1g25_p quadrature1g25_p gnd cparasitic c=10f
xw_quadrature1g25_n quadrature1g25_n gnd cparasitic c=10f
xw_launch_p launch_p gnd cparasitic c=10f
xw_launch_n launch_n gnd cparasitic c=10f
xw_clk1g25 clk1g25 gnd cparasitic c=60f
xw_clk312 clk312 gnd cparasitic c=40f
xw_so_p so_p gnd cparasitic c=20f
xw_so_n so_n gnd cparasitic c=20f
xw_vgn vgn gnd cparasitic c=200f
.ends lane
