mux tree stages 1 and 2 with both dividers, eight lanes and the strobe lane at 1.25 Gb/s

* levels
.include levels/mux2.spice
.include levels/stage1.spice
.include levels/stage2.spice

* data_delay is the time from the ck1g25 rise to the c2e output crossing
.param data_delay=225p
* first ck1g25 rise at this corner's start-up state, tt value
.param ck1g25_rise=0
.param data_start={ck1g25_rise + data_delay}
.param high={vdd}
.param low={vdd - 0.3}
.param tstop=14n
.param tcheck=3n

vsupply vdd 0 {vdd}
vstage1 vdd_stage1 0 {vdd}
vstage2 vdd_stage2 0 {vdd}
vdividers vdd_dividers 0 {vdd}

* tail bias that follows 1/R of rppd like the bias block
vsense sense 0 0.981
xrsense sense 0 0 rppd w=1u l=15u
bref 0 vgn i=-i(vsense)
xmref vgn vgn 0 0 sg13_lv_nmos w=5u l=0.5u
cvgn vgn 0 5p

* 5 GHz sine at collector levels from 50 ohm
vck5_p ck5_source_p 0 sin({vdd - 0.15} 0.15 5g 0 0 0)
vck5_n ck5_source_n 0 sin({vdd - 0.15} 0.15 5g 0 0 180)
rck5_p ck5_source_p ck5_p 50
rck5_n ck5_source_n ck5_n 50

* dividers
xdivider5 ck5_p ck5_n ck2g5_p ck2g5_n vgn vdd_dividers 0 div2
xdivider2g5 ck2g5_p ck2g5_n ck1g25_p ck1g25_n vgn vdd_dividers 0 div2
.ic v(xdivider5.m_p)={vdd} v(xdivider2g5.m_p)={vdd}

* strobe blocks and cml2cmos on the divided clocks
xc_ck2g5_p ck2g5_p 0 cparasitic c=20f
xc_ck2g5_n ck2g5_n 0 cparasitic c=20f
xc_ck1g25_p ck1g25_p 0 cparasitic c=20f
xc_ck1g25_n ck1g25_n 0 cparasitic c=20f

* lanes, 40 ps ramps, levels follow ck1g25 like the c2e outputs
vl0_p l0_source_p 0 pwl(0 {low} 40p {high} 800p {high} 840p {low} 1600p {low} 1640p {high} 2400p {high} 2440p {low} 3200p {low}) td={data_start - 20p} r=0
bl0_n l0_source_n 0 v={high + low} - v(l0_source_p)
rl0_p l0_source_p l0_p 50
rl0_n l0_source_n l0_n 50

vl1_p l1_source_p 0 pwl(0 {low} 40p {high} 800p {high} 840p {low} 1600p {low} 1640p {high} 2400p {high} 2440p {high} 3200p {high} 3240p {low} 4000p {low}) td={data_start - 20p} r=0
bl1_n l1_source_n 0 v={high + low} - v(l1_source_p)
rl1_p l1_source_p l1_p 50
rl1_n l1_source_n l1_n 50

vl2_p l2_source_p 0 pwl(0 {low} 40p {high} 800p {high} 840p {low} 1600p {low} 1640p {low} 2400p {low} 2440p {high} 3200p {high} 3240p {high} 4000p {high} 4040p {low} 4800p {low}) td={data_start - 20p} r=0
bl2_n l2_source_n 0 v={high + low} - v(l2_source_p)
rl2_p l2_source_p l2_p 50
rl2_n l2_source_n l2_n 50

vl3_p l3_source_p 0 pwl(0 {low} 40p {high} 800p {high} 840p {high} 1600p {high} 1640p {high} 2400p {high} 2440p {low} 3200p {low} 3240p {low} 4000p {low} 4040p {high} 4800p {high} 4840p {low} 5600p {low}) td={data_start - 20p} r=0
bl3_n l3_source_n 0 v={high + low} - v(l3_source_p)
rl3_p l3_source_p l3_p 50
rl3_n l3_source_n l3_n 50

vl4_p l4_source_p 0 pwl(0 {high} 40p {high} 800p {high} 840p {low} 1600p {low} 1640p {low} 2400p {low} 2440p {high} 3200p {high} 3240p {low} 4000p {low} 4040p {high} 4800p {high} 4840p {high} 5600p {high} 5640p {high} 6400p {high}) td={data_start - 20p} r=0
bl4_n l4_source_n 0 v={high + low} - v(l4_source_p)
rl4_p l4_source_p l4_p 50
rl4_n l4_source_n l4_n 50

vl5_p l5_source_p 0 pwl(0 {low} 40p {high} 800p {high} 840p {low} 1600p {low} 1640p {low} 2400p {low} 2440p {low} 3200p {low}) td={data_start - 20p} r=0
bl5_n l5_source_n 0 v={high + low} - v(l5_source_p)
rl5_p l5_source_p l5_p 50
rl5_n l5_source_n l5_n 50

vl6_p l6_source_p 0 pwl(0 {low} 40p {high} 800p {high} 840p {high} 1600p {high} 1640p {high} 2400p {high} 2440p {low} 3200p {low} 3240p {low} 4000p {low}) td={data_start - 20p} r=0
bl6_n l6_source_n 0 v={high + low} - v(l6_source_p)
rl6_p l6_source_p l6_p 50
rl6_n l6_source_n l6_n 50

vl7_p l7_source_p 0 pwl(0 {low} 40p {high} 800p {high} 840p {high} 1600p {high} 1640p {high} 2400p {high} 2440p {low} 3200p {low} 3240p {high} 4000p {high} 4040p {low} 4800p {low}) td={data_start - 20p} r=0
bl7_n l7_source_n 0 v={high + low} - v(l7_source_p)
rl7_p l7_source_p l7_p 50
rl7_n l7_source_n l7_n 50

vs_p s_source_p 0 pwl(0 {low} 40p {high} 800p {high} 840p {low} 1600p {low} 1640p {low} 2400p {low} 2440p {low} 3200p {low} 3240p {low} 4000p {low} 4040p {low} 4800p {low} 4840p {low} 5600p {low}) td={data_start - 20p} r=0
bs_n s_source_n 0 v={high + low} - v(s_source_p)
rs_p s_source_p s_p 50
rs_n s_source_n s_n 50

xstage1 l0_p l0_n l1_p l1_n l2_p l2_n l3_p l3_n l4_p l4_n l5_p l5_n l6_p l6_n l7_p l7_n
+ s_p s_n ck1g25_p ck1g25_n m0_p m0_n m1_p m1_n m2_p m2_n m3_p m3_n so_p so_n vgn vdd_stage1 0 stage1
xstage2 m0_p m0_n m1_p m1_n m2_p m2_n m3_p m3_n ck2g5_n ck2g5_p n0_p n0_n n1_p n1_n vgn vdd_stage2 0 stage2

* final stage and strobe inputs
xload0 n0_p n0_n ck5_p ck5_n load0_p load0_n vgn vdd 0 ecl_latch
xload1 n1_p n1_n ck5_p ck5_n load1_p load1_n vgn vdd 0 ecl_latch
xload_strobe so_p so_n ck2g5_p ck2g5_n load_strobe_p load_strobe_n vgn vdd 0 ecl_latch

.csparam data_start={data_start}
.csparam tcheck={tcheck}
.csparam tstop={tstop}
.tran 1p {tstop}

.control
set noaskquit
run
.endc
.end
