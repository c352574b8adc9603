* behavioural stand-ins of the lane's cells, used only to close the lane deck before the transistor cells
* logic values are 0 to 1 V on internal nodes; every stand-in keeps the port order of its cell

.subckt sb_th d en q
* track while en is high, hold while low, 2.5 ps time constant
bt 0 q i = 2m*(v(d)-v(q))*0.5*(1+tanh(40*(v(en)-0.5)))
ct q 0 5f
rt q 0 1g
.ends sb_th

.subckt sb_cml x out_p out_n vdd gnd
* logic value to collector-level cml with about 15 ps edges
bp pi 0 v = v(vdd) - 0.3*(1 - v(x))
bn ni 0 v = v(vdd) - 0.3*v(x)
rp pi out_p 100
rn ni out_n 100
cp out_p 0 150f
cn out_n 0 150f
.ends sb_cml

.subckt sb_cmos x out vdd_lv
bo oi 0 v = v(vdd_lv)*v(x)
ro oi out 100
co out 0 100f
.ends sb_cmos

.subckt bias vgn vcas bias_ok vdd vdd_lv gnd
vg vgn gnd 0.7
vc vcas gnd 1.3
bo bias_ok gnd v = v(vdd_lv)
.ends bias

.subckt ecl_latch d_p d_n ck_p ck_n q_p q_n vgn vdd gnd
bd dl 0 v = 0.5+0.5*tanh(30*(v(d_p)-v(d_n)))
bc cl 0 v = 0.5+0.5*tanh(30*(v(ck_p)-v(ck_n)))
xs dl cl s sb_th
xo s q_p q_n vdd gnd sb_cml
.ends ecl_latch

.subckt ecl_mux a_p a_n b_p b_n s_p s_n y_p y_n vgn vdd gnd
by yl 0 v = (0.5+0.5*tanh(30*(v(s_p)-v(s_n))))*(0.5+0.5*tanh(30*(v(a_p)-v(a_n))))
+ + (0.5-0.5*tanh(30*(v(s_p)-v(s_n))))*(0.5+0.5*tanh(30*(v(b_p)-v(b_n))))
xo yl y_p y_n vdd gnd sb_cml
.ends ecl_mux

.subckt div2 ck_p ck_n q_p q_n qm_p qm_n vgn vdd gnd
bc cl 0 v = 0.5+0.5*tanh(30*(v(ck_p)-v(ck_n)))
bcb clb 0 v = 1 - v(cl)
bnot nq 0 v = 1 - v(s)
xm nq clb m_p sb_th
xs m_p cl s sb_th
xo s q_p q_n vdd gnd sb_cml
xom m_p qm_p qm_n vdd gnd sb_cml
.ends div2

.subckt cml2cmos ck1g25_p ck1g25_n clk1g25 vdd vdd_lv gnd
bc cl 0 v = 0.5+0.5*tanh(30*(v(ck1g25_p)-v(ck1g25_n)))
xo cl clk1g25 vdd_lv sb_cmos
.ends cml2cmos

.subckt cdiv4 clk1g25 clk312 vdd_lv gnd
bc cl 0 v = 0.5+0.5*tanh(20*(v(clk1g25)/v(vdd_lv)-0.5))
bcb clb 0 v = 1 - v(cl)
b1 n1 0 v = 1 - v(s1)
xm1 n1 clb state0 sb_th
xs1 state0 cl s1 sb_th
b1c c1 0 v = v(s1)
b1cb c1b 0 v = 1 - v(s1)
b2 n2 0 v = 1 - v(s2)
* second toggle advances on the fall of the first, so clk312 is clk1g25 over 4
xm2 n2 c1 m2 sb_th
xs2 m2 c1b s2 sb_th
xo s2 clk312 vdd_lv sb_cmos
.ends cdiv4

.subckt ser4 d0 d1 d2 d3 clk1g25 clk312 q vdd_lv gnd
bc cl 0 v = 0.5+0.5*tanh(20*(v(clk1g25)/v(vdd_lv)-0.5))
bcb clb 0 v = 1 - v(cl)
bw wl 0 v = 0.5+0.5*tanh(20*(v(clk312)/v(vdd_lv)-0.5))
xpm wl clb pm sb_th
xps pm cl p sb_th
bld ld 0 v = v(wl)*v(p)
bi0 i0 0 v = v(ld)*v(d0)/v(vdd_lv) + (1-v(ld))*v(r1)
bi1 i1 0 v = v(ld)*v(d1)/v(vdd_lv) + (1-v(ld))*v(r2)
bi2 i2 0 v = v(ld)*v(d2)/v(vdd_lv) + (1-v(ld))*v(r3)
bi3 i3 0 v = v(ld)*v(d3)/v(vdd_lv)
xm0 i0 clb m0 sb_th
xs0 m0 cl r0 sb_th
xm1 i1 clb m1 sb_th
xs1 m1 cl r1 sb_th
xm2 i2 clb m2 sb_th
xs2 m2 cl r2 sb_th
xm3 i3 clb m3 sb_th
xs3 m3 cl r3 sb_th
xo r0 q vdd_lv sb_cmos
.ends ser4

.subckt c2e q d_p d_n vgn vcas vdd vdd_lv gnd
bq ql 0 v = 0.5+0.5*tanh(20*(v(q)/v(vdd_lv)-0.5))
xo ql d_p d_n vdd gnd sb_cml
.ends c2e

.subckt tx_final ck5in_p ck5in_n a_p a_n b_p b_n duty0 duty1 duty2 duty3 duty4 duty5 duty6
+ dmain_p dmain_n dtap_p dtap_n ck5_p ck5_n vgn vcas vdd vdd_lv gnd
* about 2.35 mV of input offset a code, 1 ps of even/odd for a 0.3 V pin amplitude
bcode code 0 v = (v(duty0)+2*v(duty1)+4*v(duty2)+8*v(duty3)+16*v(duty4)+32*v(duty5)-64*v(duty6))/v(vdd_lv)
bc cl 0 v = 0.5+0.5*tanh(60*(v(ck5in_p)-v(ck5in_n)+2.35m*v(code)))
bcb clb 0 v = 1 - v(cl)
xck cl ck5_p ck5_n vdd gnd sb_cml
ba al 0 v = 0.5+0.5*tanh(30*(v(a_p)-v(a_n)))
bb bl 0 v = 0.5+0.5*tanh(30*(v(b_p)-v(b_n)))
xl1 al clb a1 sb_th
xl2 a1 cl a2 sb_th
xl3 bl clb b1 sb_th
xl4 b1 cl b2 sb_th
xl5 b2 clb b3 sb_th
xl6 b3 cl b4 sb_th
xl7 a2 clb a3 sb_th
bm ml 0 v = v(clb)*v(a2) + v(cl)*v(b3)
bt tl 0 v = v(clb)*v(b4) + v(cl)*v(a3)
xm ml dmain_p dmain_n vdd gnd sb_cml
xt tl dtap_p dtap_n vdd gnd sb_cml
.ends tx_final

.subckt cml_driver dmain_p dmain_n dtap_p dtap_n tap0 tap1 tap2 tap3 idle txp txn vgn vcas vdd vdd_lv gnd
bcode code 0 v = (v(tap0)+2*v(tap1)+4*v(tap2)+8*v(tap3))/v(vdd_lv)
bon on 0 v = 1 - v(idle)/v(vdd_lv)
bm ml 0 v = 0.5+0.5*tanh(30*(v(dmain_p)-v(dmain_n)))
bt tl 0 v = 0.5+0.5*tanh(30*(v(dtap_p)-v(dtap_n)))
bip txp gnd i = v(on)*(12m*(1-v(ml)) + 0.3m*v(code)*v(tl))
bin txn gnd i = v(on)*(12m*v(ml) + 0.3m*v(code)*(1-v(tl)))
rp vdd txp 50
rn vdd txn 50
cp txp gnd 200f
cn txn gnd 200f
.ends cml_driver

.subckt duty_det txp txn det_p det_n gnd
r1p txp x_p 5k
c1p x_p gnd 1p
r2p x_p det_p 5k
c2p det_p gnd 1p
r1n txn x_n 5k
c1n x_n gnd 1p
r2n x_n det_n 5k
c2n det_n gnd 1p
.ends duty_det

.subckt strobe s_p s_n ck2g5_p ck2g5_n ck5_p ck5_n strobe_p strobe_n vgn vcas vdd gnd
bs sl 0 v = 0.5+0.5*tanh(30*(v(s_p)-v(s_n)))
b2 c2 0 v = 0.5+0.5*tanh(30*(v(ck2g5_p)-v(ck2g5_n)))
b2b c2b 0 v = 1 - v(c2)
b5 c5 0 v = 0.5+0.5*tanh(30*(v(ck5_p)-v(ck5_n)))
b5b c5b 0 v = 1 - v(c5)
xm1 sl c2b e1m sb_th
xs1 e1m c2 e1 sb_th
xm2 e1 c2b e2m sb_th
xs2 e2m c2 e2 sb_th
bf f 0 v = v(e1)*(1-v(e2))
xm3 f c5b f5m sb_th
xs3 f5m c5 f5 sb_th
xm4 f5 c5b g5m sb_th
xs4 g5m c5 g5 sb_th
bg one 0 v = v(f5)*(1-v(g5))
xm5 one c5b h sb_th
bo ol 0 v = v(h)*v(c5)
xo ol strobe_p strobe_n vdd gnd sb_cml
.ends strobe

.subckt comp in_p in_n strobe_p strobe_n trim0 trim1 trim2 trim3 trim4 trim5
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 out vgn vcas vdd vdd_lv gnd
btr trim 0 v = (v(trim0)+2*v(trim1)+4*v(trim2)+8*v(trim3)+16*v(trim4)-32*v(trim5))/v(vdd_lv)
bth thr 0 v = (v(thr0)+2*v(thr1)+4*v(thr2)+8*v(thr3)+16*v(thr4)+32*v(thr5)-64*v(thr6))/v(vdd_lv)
bd dl 0 v = 0.5+0.5*tanh(200*(v(in_p)-v(in_n)-6.3m*v(thr)+2.5m*v(trim)))
bs sl 0 v = 0.5+0.5*tanh(30*(v(strobe_p)-v(strobe_n)))
xh dl sl h sb_th
xo h out vdd_lv sb_cmos
.ends comp
