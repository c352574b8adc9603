duty detector on an alternating pad pattern

.param cm = {vdd - 25*12m}
.param swing = 0.15
.param edge = 20p
.param wide = 110p
.param short = 90p

vsup vdd 0 {vdd}

* 45/55: the even bit is 90 ps and the odd bit 110 ps
vskp sp 0 pulse({cm-swing} {cm+swing} 0 {edge} {edge} {short-edge} 200p)
vskn sn 0 pulse({cm+swing} {cm-swing} 0 {edge} {edge} {short-edge} 200p)
rskp sp txp_s 50
rskn sn txn_s 50
xskew txp_s txn_s skew_p skew_n 0 duty_det

* 50/50
vevp ep 0 pulse({cm-swing} {cm+swing} 0 {edge} {edge} {100p-edge} 200p)
vevn en 0 pulse({cm+swing} {cm-swing} 0 {edge} {edge} {100p-edge} 200p)
rrevp ep txp_e 50
rrevn en txn_e 50
xeven txp_e txn_e even_p even_n 0 duty_det

* comp0 as load, on the bias cell, strobe held and codes at zero
vlv vdd_lv 0 {vdd_lv}
xbias vgn vcas bias_ok vdd vdd_lv 0 bias
vstrobe_high strobe_high 0 {vdd}
vstrobe_low strobe_low 0 {vdd - 0.3}
xcomp_skew skew_p skew_n strobe_low strobe_high 0 0 0 0 0 0 0 0 0 0 0 0 0 out_skew vgn vcas vdd vdd_lv 0 comp
xcomp_even even_p even_n strobe_low strobe_high 0 0 0 0 0 0 0 0 0 0 0 0 0 out_even vgn vcas vdd vdd_lv 0 comp

.control
* The output is within 1 mV of its end value 13 ns after the start at tt, so the run ends at
* 24 ns and reads its end values over the last 2 ns. Against 40 ns at a 4 ps largest step, 24 ns
* at 8 ps reads the ripple 0.016 mV (tt) to 0.093 mV (ss_hot) higher, and moves the gain by under
* 0.0003 mV/ps and the settling by under 0.2 ns, for 40% to 45% of the CPU.
tran 0.5p 24n 0 8p
let skew = v(skew_p) - v(skew_n)
let even = v(even_p) - v(even_n)
meas tran skew_final avg skew from=22n to=24n
meas tran even_final avg even from=22n to=24n
meas tran even_max max even from=20n to=24n
meas tran even_min min even from=20n to=24n
let ripple_mv = (even_max - even_min)*1e3
let error = abs(skew - skew_final)
meas tran settle_time when error=1m cross=last
let settle_ns = settle_time*1e9
let gain_mv_per_ps = (skew_final - even_final)*1e3/(-20)
let even_offset_mv = even_final*1e3

* the same figure from the pad's own mean, which the detector must pass unchanged
let pad = v(txp_s) - v(txn_s)
meas tran pad_skew avg pad from=22n to=24n
let pad_even = v(txp_e) - v(txn_e)
meas tran pad_even_mean avg pad_even from=22n to=24n
let transfer = (skew_final - even_final)/(pad_skew - pad_even_mean)
echo "ripple_mv = $&ripple_mv"
echo "settle_ns = $&settle_ns"
echo "gain_mv_per_ps = $&gain_mv_per_ps"
echo "even_offset_mv = $&even_offset_mv"
echo "transfer = $&transfer"
.endc
.end
