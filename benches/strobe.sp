strobe from the ninth lane, ck2g5 and ck5

.param hi = {vdd}
.param lo = {vdd - 0.3}
.param edge = 30p
.param t5 = 200p
.param t2 = {t5 + 30p}
.param word = 2.4n

vsup vdd 0 {vdd}
vsupd vdd_dut 0 {vdd}
vsuplv vdd_lv 0 {vdd_lv}
xbias vgn vcas bias_ok vdd vdd_lv 0 bias

* ck5, and ck2g5 toggling 30 ps after the ck5 rise as a divider does
vc5p c5p 0 pulse({lo} {hi} {t5} {edge} {edge} {100p-edge} 200p)
vc5n c5n 0 pulse({hi} {lo} {t5} {edge} {edge} {100p-edge} 200p)
vc2p c2p 0 pulse({lo} {hi} {t2} {edge} {edge} {200p-edge} 400p)
vc2n c2n 0 pulse({hi} {lo} {t2} {edge} {edge} {200p-edge} 400p)
* s high for one 800 ps ck1g25 period, launched 100 ps after a ck2g5 rise
vsp sp 0 pulse({lo} {hi} {t2 + 400p + 100p} {edge} {edge} {800p-edge} {word})
vsn sn 0 pulse({hi} {lo} {t2 + 400p + 100p} {edge} {edge} {800p-edge} {word})
rc5p c5p ck5_p 50
rc5n c5n ck5_n 50
rc2p c2p ck2g5_p 50
rc2n c2n ck2g5_n 50
rsp sp s_p 50
rsn sn s_n 50

xdut s_p s_n ck2g5_p ck2g5_n ck5_p ck5_n strobe_p strobe_n vgn vcas vdd_dut 0 strobe

* comparator as load, inputs at the idle pad level, and the route
xcomp vdd vdd strobe_p strobe_n 0 0 0 0 0 0 0 0 0 0 0 0 0 out vgn vcas vdd vdd_lv 0 comp
xcwp strobe_p 0 cparasitic c=40f
xcwn strobe_n 0 cparasitic c=40f

.control
* a 4 ps largest step moves the tt delay by 0.9 ps and every device voltage by under 1 mV
* against 2 ps, for half the CPU
tran 2p 7.8n 0 4p
let strobe = v(strobe_p) - v(strobe_n)
let ck5 = v(ck5_p) - v(ck5_n)
let count = length(time)

* rising zero crossings after the latches have flushed their power-up state;
* three s pulses start in this window
let above = strobe gt 0
let up = above[1,count-1] gt above[0,count-2]
let later = time[1,count-1]
let window = later gt 600p
let rises = mean(up*window)*(count-1)
let spulses = 3
let strobe_pulses = rises/spulses
echo "strobe_pulses = $&strobe_pulses"

meas tran t_up when strobe=0 rise=1 from=600p
meas tran t_down when strobe=0 fall=1 from=600p
let strobe_width_ps = (t_down - t_up)*1e12
echo "strobe_width_ps = $&strobe_width_ps"

* delay from the latest ck5 rise before the strobe rise
let ck_above = ck5 gt 0
let ck_up = ck_above[1,count-1] gt ck_above[0,count-2]
let before = later lt t_up
let passed = vecmax(ck_up*before*later)
let strobe_delay_ps = (t_up - passed)*1e12
echo "strobe_delay_ps = $&strobe_delay_ps"

let strobe_high_mv = vecmax(strobe)*1e3
echo "strobe_high_mv = $&strobe_high_mv"
meas tran i_dut avg i(vsupd) from=1n to=7.8n
let i_vdd_ma = -i_dut*1e3
echo "i_vdd_ma = $&i_vdd_ma"

* worst device voltages, settled at the end and at any time
let q = 0
let final = length(time) - 1
let vce = 0
let vbc = -10
let vce_peak = 0
let vbc_peak = -10
let tail = 10
let lvmax = 0
let q = v(vdd_dut) - v(xdut.c2_p)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(ck2g5_p) - v(vdd_dut)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(vdd_dut) - v(xdut.c2_n)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(ck2g5_n) - v(vdd_dut)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(vdd_dut) - v(xdut.c5_p)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(ck5_p) - v(vdd_dut)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(vdd_dut) - v(xdut.c5_n)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(ck5_n) - v(vdd_dut)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.m_n) - v(xdut.l1_ed)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(s_p) - v(xdut.m_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.m_p) - v(xdut.l1_ed)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(s_n) - v(xdut.m_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.m_n) - v(xdut.l1_eh)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.m_p) - v(xdut.m_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.m_p) - v(xdut.l1_eh)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.m_n) - v(xdut.m_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.l1_ed) - v(xdut.l1_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.c2_n) - v(xdut.l1_ed)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.l1_eh) - v(xdut.l1_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.c2_p) - v(xdut.l1_eh)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.a_n) - v(xdut.l2_ed)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.m_p) - v(xdut.a_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.a_p) - v(xdut.l2_ed)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.m_n) - v(xdut.a_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.a_n) - v(xdut.l2_eh)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.a_p) - v(xdut.a_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.a_p) - v(xdut.l2_eh)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.a_n) - v(xdut.a_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.l2_ed) - v(xdut.l2_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.c2_p) - v(xdut.l2_ed)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.l2_eh) - v(xdut.l2_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.c2_n) - v(xdut.l2_eh)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.r_n) - v(xdut.l3_ed)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.a_p) - v(xdut.r_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.r_p) - v(xdut.l3_ed)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.a_n) - v(xdut.r_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.r_n) - v(xdut.l3_eh)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.r_p) - v(xdut.r_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.r_p) - v(xdut.l3_eh)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.r_n) - v(xdut.r_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.l3_ed) - v(xdut.l3_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.c5_n) - v(xdut.l3_ed)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.l3_eh) - v(xdut.l3_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.c5_p) - v(xdut.l3_eh)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.b_n) - v(xdut.l4_ed)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.r_p) - v(xdut.b_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.b_p) - v(xdut.l4_ed)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.r_n) - v(xdut.b_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.b_n) - v(xdut.l4_eh)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.b_p) - v(xdut.b_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.b_p) - v(xdut.l4_eh)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.b_n) - v(xdut.b_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.l4_ed) - v(xdut.l4_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.c5_p) - v(xdut.l4_ed)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.l4_eh) - v(xdut.l4_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.c5_n) - v(xdut.l4_eh)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.x_n) - v(xdut.l5_ed)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.b_p) - v(xdut.x_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.x_p) - v(xdut.l5_ed)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.b_n) - v(xdut.x_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.x_n) - v(xdut.l5_eh)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.x_p) - v(xdut.x_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.x_p) - v(xdut.l5_eh)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.x_n) - v(xdut.x_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.l5_ed) - v(xdut.l5_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.c5_n) - v(xdut.l5_ed)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.l5_eh) - v(xdut.l5_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.c5_p) - v(xdut.l5_eh)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(vdd_dut) - v(xdut.xl_p)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.x_p) - v(vdd_dut)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(vdd_dut) - v(xdut.xl_n)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.x_n) - v(vdd_dut)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.gate_n) - v(xdut.g_e)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.b_p) - v(xdut.gate_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.gate_p) - v(xdut.g_e)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.b_n) - v(xdut.gate_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.g_e) - v(xdut.g_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.xl_n) - v(xdut.g_e)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.g_c) - v(xdut.g_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.xl_p) - v(xdut.g_c)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.gate_p) - v(xdut.g_c)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(vdd_dut) - v(xdut.gate_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.d1_n) - v(xdut.d1_e)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.gate_p) - v(xdut.d1_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.d1_p) - v(xdut.d1_e)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.gate_n) - v(xdut.d1_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.d1_e) - v(xdut.d1_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(vcas) - v(xdut.d1_e)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.d2_n) - v(xdut.d2_e)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.d1_p) - v(xdut.d2_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.d2_p) - v(xdut.d2_e)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.d1_n) - v(xdut.d2_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.d2_e) - v(xdut.d2_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(vcas) - v(xdut.d2_e)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.d3_n) - v(xdut.d3_e)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.d2_p) - v(xdut.d3_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.d3_p) - v(xdut.d3_e)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.d2_n) - v(xdut.d3_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.d3_e) - v(xdut.d3_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(vcas) - v(xdut.d3_e)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(strobe_n) - v(xdut.o_e)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.d3_p) - v(strobe_n)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(strobe_p) - v(xdut.o_e)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(xdut.d3_n) - v(strobe_p)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let q = v(xdut.o_e) - v(xdut.o_t)
let vce = max(vce, q[final])
let vce_peak = max(vce_peak, vecmax(q))
let q = v(vcas) - v(xdut.o_e)
let vbc = max(vbc, q[final])
let vbc_peak = max(vbc_peak, vecmax(q))
let tail = min(tail, vecmin(v(xdut.l1_t)))
let lvmax = max(lvmax, vecmax(v(xdut.l1_t)))
let tail = min(tail, vecmin(v(xdut.l2_t)))
let lvmax = max(lvmax, vecmax(v(xdut.l2_t)))
let tail = min(tail, vecmin(v(xdut.l3_t)))
let lvmax = max(lvmax, vecmax(v(xdut.l3_t)))
let tail = min(tail, vecmin(v(xdut.l4_t)))
let lvmax = max(lvmax, vecmax(v(xdut.l4_t)))
let tail = min(tail, vecmin(v(xdut.l5_t)))
let lvmax = max(lvmax, vecmax(v(xdut.l5_t)))
let tail = min(tail, vecmin(v(xdut.g_t)))
let lvmax = max(lvmax, vecmax(v(xdut.g_t)))
let tail = min(tail, vecmin(v(xdut.d1_t)))
let lvmax = max(lvmax, vecmax(v(xdut.d1_t)))
let tail = min(tail, vecmin(v(xdut.d2_t)))
let lvmax = max(lvmax, vecmax(v(xdut.d2_t)))
let tail = min(tail, vecmin(v(xdut.d3_t)))
let lvmax = max(lvmax, vecmax(v(xdut.d3_t)))
let tail = min(tail, vecmin(v(xdut.o_t)))
let lvmax = max(lvmax, vecmax(v(xdut.o_t)))
let lvmax = max(lvmax, vecmax(v(vgn)))
let vce_max_v = vce
let vbc_max_v = vbc
let vce_peak_v = vce_peak
let vbc_peak_v = vbc_peak
let tail_min_v = tail
let lv_max_v = lvmax
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "vce_peak_v = $&vce_peak_v"
echo "vbc_peak_v = $&vbc_peak_v"
echo "tail_min_v = $&tail_min_v"
echo "lv_max_v = $&lv_max_v"
.endc
.end
