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

* comparator strobe input and its route as load
xqlp vdd strobe_p lp 0 npn13G2 Nx=1
xqln vdd strobe_n ln 0 npn13G2 Nx=1
ilp lp 0 150u
iln ln 0 150u
cwp strobe_p 0 20f
cwn strobe_n 0 20f

.control
tran 2p 7.8n 0 2p
let strobe = v(strobe_p) - v(strobe_n)
let ck5 = v(ck5_p) - v(ck5_n)
let count = length(time)

* rising zero crossings of the strobe and of ck5
let above = strobe gt 0
let up = above[1,count-1] gt above[0,count-2]
let rises = mean(up)*(count-1)
let spulses = 3
let strobe_pulses = rises/spulses
echo "strobe_pulses = $&strobe_pulses"

meas tran t_up when strobe=0 rise=1
meas tran t_down when strobe=0 fall=1
let strobe_width_ps = (t_down - t_up)*1e12
echo "strobe_width_ps = $&strobe_width_ps"

* delay from the latest ck5 rise before the strobe rise
let ck_above = ck5 gt 0
let ck_up = ck_above[1,count-1] gt ck_above[0,count-2]
let later = time[1,count-1]
let before = later lt t_up
let passed = vecmax(ck_up*before*later)
let strobe_delay_ps = (t_up - passed)*1e12
echo "strobe_delay_ps = $&strobe_delay_ps"

let strobe_high_mv = vecmax(strobe)*1e3
echo "strobe_high_mv = $&strobe_high_mv"
meas tran i_dut avg i(vsupd) from=1n to=7.8n
let i_vdd_ma = -i_dut*1e3
echo "i_vdd_ma = $&i_vdd_ma"
.endc
.end
