cml_driver from tx_final and the bias cell into the channel
.include build/channel/channel.spice

.param swing=0.24 dswing=0.23
.param ck_amp=0.3 ck_off={0.3*sin(3.14159265*0.05)}

* supplies ramp up from zero as in the lane, and the bias cell starts itself
vdd vdd 0 pwl(0 0 0.5n {vdd})
vlv vdd_lv 0 pwl(0 0 0.5n {vdd_lv})
xbias vgn vcas bias_ok vdd vdd_lv 0 bias

* 5 GHz sine with the offset for 45/55, 50 ohm a side
* The common mode ramps with the supplies. A sine centred at vdd - 0.3 V from t = 0 forward-biases
* the clock input pair while vdd is still near zero, and the start fails at ff_wcs_hot_low.
vckp_common ckp_common 0 pwl(0 0 0.5n {vdd-0.3+ck_off})
vckn_common ckn_common 0 pwl(0 0 0.5n {vdd-0.3-ck_off})
vckp ckp_source ckp_common sin(0 {ck_amp} 5g 0 0 0)
vckn ckn_source ckn_common sin(0 {ck_amp} 5g 0 0 180)
rckp ckp_source ck5in_p 50
rckn ckn_source ck5in_n 50

* a and b with the stage-2 levels, its 1 kohm loads and its output wires
* after the release both hold each value for six periods, then a mixed pattern follows
va_p a_source_p 0 pwl(0 0 0.5n {vdd} 5550p {vdd} 5570p {vdd-swing} 6750p {vdd-swing} 6770p {vdd} 7150p {vdd} 7170p {vdd-swing} 7350p {vdd-swing} 7370p {vdd} 7550p {vdd} 7570p {vdd-swing} 7750p {vdd-swing} 7770p {vdd} 9750p {vdd} 9770p {vdd-swing} 10950p {vdd-swing} 10970p {vdd})
va_n a_source_n 0 pwl(0 0 0.5n {vdd-swing} 5550p {vdd-swing} 5570p {vdd} 6750p {vdd} 6770p {vdd-swing} 7150p {vdd-swing} 7170p {vdd} 7350p {vdd} 7370p {vdd-swing} 7550p {vdd-swing} 7570p {vdd} 7750p {vdd} 7770p {vdd-swing} 9750p {vdd-swing} 9770p {vdd} 10950p {vdd} 10970p {vdd-swing})
vb_p b_source_p 0 pwl(0 0 0.5n {vdd-swing} 4350p {vdd-swing} 4370p {vdd} 5550p {vdd} 5570p {vdd-swing} 6950p {vdd-swing} 6970p {vdd} 7150p {vdd} 7170p {vdd-swing} 7750p {vdd-swing} 7770p {vdd} 7950p {vdd} 7970p {vdd-swing} 8550p {vdd-swing} 8570p {vdd} 9750p {vdd} 9770p {vdd-swing})
vb_n b_source_n 0 pwl(0 0 0.5n {vdd} 4350p {vdd} 4370p {vdd-swing} 5550p {vdd-swing} 5570p {vdd} 6950p {vdd} 6970p {vdd-swing} 7150p {vdd-swing} 7170p {vdd} 7750p {vdd} 7770p {vdd-swing} 7950p {vdd-swing} 7970p {vdd} 8550p {vdd} 8570p {vdd-swing} 9750p {vdd-swing} 9770p {vdd})
ra_p a_source_p a_p 1k
ra_n a_source_n a_n 1k
rb_p b_source_p b_p 1k
rb_n b_source_n b_n 1k
xw_a_p a_p 0 cparasitic c=15f
xw_a_n a_n 0 cparasitic c=15f
xw_b_p b_p 0 cparasitic c=15f
xw_b_n b_n 0 cparasitic c=15f

* idle at the top code, idle at code 0 from 3.35 ns, active from 3.95 ns,
* idle again from 7.95 ns while the code goes to the top, active again from 8.55 ns
vduty0 duty0 0 0
vduty1 duty1 0 0
vduty2 duty2 0 0
vduty3 duty3 0 0
vduty4 duty4 0 0
vduty5 duty5 0 0
vduty6 duty6 0 0
vtap0 tap0 0 pwl(0 0 0.5n {vdd_lv} 3.35n {vdd_lv} 3.40n 0 8.15n 0 8.20n {vdd_lv})
vtap1 tap1 0 pwl(0 0 0.5n {vdd_lv} 3.35n {vdd_lv} 3.40n 0 8.15n 0 8.20n {vdd_lv})
vtap2 tap2 0 pwl(0 0 0.5n {vdd_lv} 3.35n {vdd_lv} 3.40n 0 8.15n 0 8.20n {vdd_lv})
vtap3 tap3 0 pwl(0 0 0.5n {vdd_lv} 3.35n {vdd_lv} 3.40n 0 8.15n 0 8.20n {vdd_lv})
vidle idle 0 pwl(0 0 0.5n {vdd_lv} 3.95n {vdd_lv} 4.00n 0 7.95n 0 8.00n {vdd_lv} 8.55n {vdd_lv} 8.60n 0)

xfinal ck5in_p ck5in_n a_p a_n b_p b_n duty0 duty1 duty2 duty3 duty4 duty5 duty6
+ dmain_p dmain_n dtap_p dtap_n ck5_p ck5_n vgn vcas vdd vdd_lv 0 tx_final
xdriver dmain_p dmain_n dtap_p dtap_n tap0 tap1 tap2 tap3 idle txp txn vgn vcas vdd vdd_lv 0 cml_driver

* ck5 loads: first divider and the strobe route
xdiv5 ck5_p ck5_n ck2g5_p ck2g5_n quadrature5_p quadrature5_n vgn vdd 0 div2
xw_ck5_p ck5_p 0 cparasitic c=40f
xw_ck5_n ck5_n 0 cparasitic c=40f
.ic v(xdiv5.m_p)=0.02

* channel with quiet aggressors and far-end terminations
xchannel near_a1p near_a1n txp txn near_a2p near_a2n far_a1p far_a1n far_p far_n far_a2p far_a2n 0 channel
raggressor_1p vdd near_a1p 50
raggressor_1n vdd near_a1n 50
raggressor_2p vdd near_a2p 50
raggressor_2n vdd near_a2n 50
xfar far_p far_n 0 rx_term
xfar_a1 far_a1p far_a1n 0 rx_term
xfar_a2 far_a2p far_a2n 0 rx_term

* tap sweep on a second driver, main input held high at the tx_final output levels through its
* load resistance, the post-cursor input toggled every 200 ps and the code stepped every 400 ps
vsweep_mp sweep_source_mp 0 pwl(0 0 0.5n {vdd})
vsweep_mn sweep_source_mn 0 pwl(0 0 0.5n {vdd-dswing})
vsweep_tp sweep_source_tp 0 pwl(0 0 0.5n {vdd-dswing} 4200p {vdd-dswing} 4220p {vdd} 4400p {vdd} 4420p {vdd-dswing} 4600p {vdd-dswing} 4620p {vdd} 4800p {vdd} 4820p {vdd-dswing} 5000p {vdd-dswing} 5020p {vdd} 5200p {vdd} 5220p {vdd-dswing} 5400p {vdd-dswing} 5420p {vdd} 5600p {vdd} 5620p {vdd-dswing} 5800p {vdd-dswing} 5820p {vdd} 6000p {vdd} 6020p {vdd-dswing} 6200p {vdd-dswing} 6220p {vdd} 6400p {vdd} 6420p {vdd-dswing} 6600p {vdd-dswing} 6620p {vdd} 6800p {vdd} 6820p {vdd-dswing} 7000p {vdd-dswing} 7020p {vdd} 7200p {vdd} 7220p {vdd-dswing} 7400p {vdd-dswing} 7420p {vdd} 7600p {vdd} 7620p {vdd-dswing} 7800p {vdd-dswing} 7820p {vdd} 8000p {vdd} 8020p {vdd-dswing} 8200p {vdd-dswing} 8220p {vdd} 8400p {vdd} 8420p {vdd-dswing} 8600p {vdd-dswing} 8620p {vdd} 8800p {vdd} 8820p {vdd-dswing} 9000p {vdd-dswing} 9020p {vdd} 9200p {vdd} 9220p {vdd-dswing} 9400p {vdd-dswing} 9420p {vdd} 9600p {vdd} 9620p {vdd-dswing} 9800p {vdd-dswing} 9820p {vdd} 10000p {vdd} 10020p {vdd-dswing} 10200p {vdd-dswing} 10220p {vdd})
vsweep_tn sweep_source_tn 0 pwl(0 0 0.5n {vdd} 4200p {vdd} 4220p {vdd-dswing} 4400p {vdd-dswing} 4420p {vdd} 4600p {vdd} 4620p {vdd-dswing} 4800p {vdd-dswing} 4820p {vdd} 5000p {vdd} 5020p {vdd-dswing} 5200p {vdd-dswing} 5220p {vdd} 5400p {vdd} 5420p {vdd-dswing} 5600p {vdd-dswing} 5620p {vdd} 5800p {vdd} 5820p {vdd-dswing} 6000p {vdd-dswing} 6020p {vdd} 6200p {vdd} 6220p {vdd-dswing} 6400p {vdd-dswing} 6420p {vdd} 6600p {vdd} 6620p {vdd-dswing} 6800p {vdd-dswing} 6820p {vdd} 7000p {vdd} 7020p {vdd-dswing} 7200p {vdd-dswing} 7220p {vdd} 7400p {vdd} 7420p {vdd-dswing} 7600p {vdd-dswing} 7620p {vdd} 7800p {vdd} 7820p {vdd-dswing} 8000p {vdd-dswing} 8020p {vdd} 8200p {vdd} 8220p {vdd-dswing} 8400p {vdd-dswing} 8420p {vdd} 8600p {vdd} 8620p {vdd-dswing} 8800p {vdd-dswing} 8820p {vdd} 9000p {vdd} 9020p {vdd-dswing} 9200p {vdd-dswing} 9220p {vdd} 9400p {vdd} 9420p {vdd-dswing} 9600p {vdd-dswing} 9620p {vdd} 9800p {vdd} 9820p {vdd-dswing} 10000p {vdd-dswing} 10020p {vdd} 10200p {vdd} 10220p {vdd-dswing})
rsweep_mp sweep_source_mp sweep_mp 153
rsweep_mn sweep_source_mn sweep_mn 153
rsweep_tp sweep_source_tp sweep_tp 230
rsweep_tn sweep_source_tn sweep_tn 230
vsweep0 sweep0 0 pwl(0 0 4400p 0 4420p {vdd_lv} 4800p {vdd_lv} 4820p 0 5200p 0 5220p {vdd_lv} 5600p {vdd_lv} 5620p 0 6000p 0 6020p {vdd_lv} 6400p {vdd_lv} 6420p 0 6800p 0 6820p {vdd_lv} 7200p {vdd_lv} 7220p 0 7600p 0 7620p {vdd_lv} 8000p {vdd_lv} 8020p 0 8400p 0 8420p {vdd_lv} 8800p {vdd_lv} 8820p 0 9200p 0 9220p {vdd_lv} 9600p {vdd_lv} 9620p 0 10000p 0 10020p {vdd_lv})
vsweep1 sweep1 0 pwl(0 0 4800p 0 4820p {vdd_lv} 5600p {vdd_lv} 5620p 0 6400p 0 6420p {vdd_lv} 7200p {vdd_lv} 7220p 0 8000p 0 8020p {vdd_lv} 8800p {vdd_lv} 8820p 0 9600p 0 9620p {vdd_lv})
vsweep2 sweep2 0 pwl(0 0 5600p 0 5620p {vdd_lv} 7200p {vdd_lv} 7220p 0 8800p 0 8820p {vdd_lv})
vsweep3 sweep3 0 pwl(0 0 7200p 0 7220p {vdd_lv})
xsweep sweep_mp sweep_mn sweep_tp sweep_tn sweep0 sweep1 sweep2 sweep3 0 sweep_p sweep_n vgn vcas vdd vdd_lv 0 cml_driver
xsweep_far sweep_p sweep_n 0 rx_term

* KLU and a 4 ps largest step move every row by under 1.5 mV or 0.001 dB against SPARSE at 2 ps,
* and a 6 ps step moves them by under 1.2 mV or 0.003 dB against 4 ps for a fifth fewer Newton
* iterations. At 8 ps the tap sweep stopped on a time step too small at ff_cold.
.options method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 minbreak=1e-15 klu

.control
set noaskquit
tran 1p 11.0n 0 6p uic

* pad swing with the tap off, from the settled ends of the long runs
let d = v(txp) - v(txn)
let dm = v(dmain_p) - v(dmain_n)
let cm = (v(txp) + v(txn))/2
meas tran high_off avg d from=5.15n to=5.5n
meas tran low_off avg d from=6.35n to=6.7n
meas tran high_off_max max d from=5.15n to=5.5n
meas tran high_off_min min d from=5.15n to=5.5n
meas tran pad_cross when d=0 cross=1 td=5.55n
meas tran mixed_max max d from=7.15n to=8.05n
meas tran mixed_min min d from=7.15n to=8.05n
meas tran dmain_max max dm from=7.15n to=8.05n
meas tran dmain_min min dm from=7.15n to=8.05n
meas tran dmain_settled avg dm from=5.15n to=5.5n
meas tran cm_off avg cm from=5.15n to=5.5n
let swing_long_mvppd = 1000*(high_off - low_off)
let settle_ripple_mv = 1000*(high_off_max - high_off_min)
let pad_latency_ps = 1e12*(pad_cross - 5.55e-9)
let mixed_pp_mvppd = 1000*(mixed_max - mixed_min)
let dmain_pp_mv = 1000*(dmain_max - dmain_min)
let dmain_settled_mv = 1000*dmain_settled
let pad_cm_off_v = cm_off

* top code
meas tran high_top avg d from=9.35n to=9.7n
meas tran low_top avg d from=10.55n to=10.9n
meas tran cm_top avg cm from=9.35n to=9.7n
let swing_top_mvppd = 1000*(high_top - low_top)
let pad_cm_top_v = cm_top

* idle with tx_final switching, top code and then code 0, before the first release
let d_abs = abs(d)
meas tran idle_diff max d_abs from=2.5n to=3.9n
let idle_offset_mv = 1000*idle_diff

* de-emphasis of the second driver, from the last 60 ps of each half step
let ds = v(sweep_p) - v(sweep_n)
let deemph_max_db = 0
let deemph_step_db = 0
let last = 0
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let t1 = (4.0 + 0.4*$code + 0.13)*1e-9
  let t2 = t1 + 60e-12
  let t3 = t1 + 200e-12
  let t4 = t3 + 60e-12
  meas tran level_add avg ds from=$&t1 to=$&t2
  meas tran level_sub avg ds from=$&t3 to=$&t4
  let deemph = 20*log10(level_add/level_sub)
  echo "tap code $code de-emphasis $&deemph dB"
  if $code eq 0
    let swing_static_mvppd = 1000*(level_add + level_sub)
  end
  if $code gt 0
    if last lt 6
      let deemph_step_db = max(deemph_step_db, abs(deemph - last))
    end
  end
  let last = deemph
  let deemph_max_db = max(deemph_max_db, deemph)
end

* The pad swing is the smaller of the long-run level behind tx_final and the static level of
* the second driver, because the channel's skin and dielectric branches take several ns to settle.
let swing_mvppd = min(swing_long_mvppd, swing_static_mvppd)

* worst device voltages, driver active at codes 0 and 15, then idle
let active = (time ge 4.1e-9)*(time le 7.95e-9) + (time ge 8.7e-9)*(time le 11.0e-9)
let idle_mask = (time ge 2.5e-9)*(time le 3.9e-9) + (time ge 8.05e-9)*(time le 8.5e-9)
let vce = -10
let vbc = -10
let lv = -10
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.follow_mp))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(dmain_p) - v(vdd))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.follow_mn))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(dmain_n) - v(vdd))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.follow_tp))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(dtap_p) - v(vdd))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.follow_tn))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(dtap_n) - v(vdd))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_mp))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_mp))*active))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_mn))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_mn))*active))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tp))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tp))*active))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tn))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tn))*active))
  let vce = max(vce, vecmax((v(xdriver.pre_mn) - v(xdriver.pre_main))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.follow_mp) - v(xdriver.pre_mn))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(xdriver.pre_mp) - v(xdriver.pre_main))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.follow_mn) - v(xdriver.pre_mp))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.pre_main))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.pre_main))*active))
  let vce = max(vce, vecmax((v(xdriver.pre_tn) - v(xdriver.pre_tap))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.follow_tp) - v(xdriver.pre_tn))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(xdriver.pre_tp) - v(xdriver.pre_tap))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.follow_tn) - v(xdriver.pre_tp))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.pre_tap))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.pre_tap))*active))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.emit_main))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_mp) - v(txn))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.emit_main))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_mn) - v(txp))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.pre_mp))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_mp) - v(txp))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.pre_mn))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_mn) - v(txn))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.tail_main))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.tail_main))*active))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_main))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.dump) - v(vdd))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_main))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.dump) - v(vdd))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.emit_tap0))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tp) - v(txp))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.emit_tap0))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tn) - v(txn))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_tap0))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_tap0) - v(vdd))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.tail_tap0))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.tail_tap0))*active))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.emit_tap1))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tp) - v(txp))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.emit_tap1))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tn) - v(txn))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_tap1))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_tap1) - v(vdd))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.tail_tap1))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.tail_tap1))*active))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.emit_tap2))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tp) - v(txp))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.emit_tap2))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tn) - v(txn))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_tap2))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_tap2) - v(vdd))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.tail_tap2))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.tail_tap2))*active))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.emit_tap3))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tp) - v(txp))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.emit_tap3))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tn) - v(txn))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_tap3))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_tap3) - v(vdd))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.tail_tap3))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.tail_tap3))*active))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.pre_tp))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tp) - v(txn))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.pre_tn))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tn) - v(txp))*active - 10*(1 - active)))
  let vce = max(vce, vecmax((v(xdriver.dump) - v(xdriver.dump_emit))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_base) - v(xdriver.dump))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.dump_emit))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.dump_emit))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.dump_emit))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.dump_switch))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.dump_emit))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.dump_switch))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.dump_emit) - v(xdriver.dump_switch))*active))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.dump_switch))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.dump_switch))*active))
  let vce = max(vce, vecmax((v(xdriver.dump_tap0) - v(xdriver.sink_tap0))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_base) - v(xdriver.dump_tap0))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap0))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tap0))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap0))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap0))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.series_tap0))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.sink_tap0))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap0) - v(xdriver.sink_tap0))*active))
  let lv = max(lv, vecmax(abs(v(tap0))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap0))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap0))*active))
  let lv = max(lv, vecmax(abs(v(tap0) - v(xdriver.series_tap0))*active))
  let lv = max(lv, vecmax(abs(v(tap0) - v(xdriver.switch_tap0))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap0) - v(xdriver.switch_tap0))*active))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap0))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.switch_tap0))*active))
  let vce = max(vce, vecmax((v(xdriver.dump_tap1) - v(xdriver.sink_tap1))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_base) - v(xdriver.dump_tap1))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap1))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tap1))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap1))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap1))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.series_tap1))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.sink_tap1))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap1) - v(xdriver.sink_tap1))*active))
  let lv = max(lv, vecmax(abs(v(tap1))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap1))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap1))*active))
  let lv = max(lv, vecmax(abs(v(tap1) - v(xdriver.series_tap1))*active))
  let lv = max(lv, vecmax(abs(v(tap1) - v(xdriver.switch_tap1))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap1) - v(xdriver.switch_tap1))*active))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap1))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.switch_tap1))*active))
  let vce = max(vce, vecmax((v(xdriver.dump_tap2) - v(xdriver.sink_tap2))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_base) - v(xdriver.dump_tap2))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap2))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tap2))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap2))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap2))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.series_tap2))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.sink_tap2))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap2) - v(xdriver.sink_tap2))*active))
  let lv = max(lv, vecmax(abs(v(tap2))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap2))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap2))*active))
  let lv = max(lv, vecmax(abs(v(tap2) - v(xdriver.series_tap2))*active))
  let lv = max(lv, vecmax(abs(v(tap2) - v(xdriver.switch_tap2))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap2) - v(xdriver.switch_tap2))*active))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap2))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.switch_tap2))*active))
  let vce = max(vce, vecmax((v(xdriver.dump_tap3) - v(xdriver.sink_tap3))*active - 10*(1 - active)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_base) - v(xdriver.dump_tap3))*active - 10*(1 - active)))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap3))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tap3))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap3))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap3))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.series_tap3))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.sink_tap3))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap3) - v(xdriver.sink_tap3))*active))
  let lv = max(lv, vecmax(abs(v(tap3))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap3))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap3))*active))
  let lv = max(lv, vecmax(abs(v(tap3) - v(xdriver.series_tap3))*active))
  let lv = max(lv, vecmax(abs(v(tap3) - v(xdriver.switch_tap3))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap3) - v(xdriver.switch_tap3))*active))
  let lv = max(lv, vecmax(abs(v(vgn))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap3))*active))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.switch_tap3))*active))
  let lv = max(lv, vecmax(abs(v(idle) - v(vdd_lv))*active))
  let lv = max(lv, vecmax(abs(v(idle) - v(xdriver.active_drive))*active))
  let lv = max(lv, vecmax(abs(v(vdd_lv) - v(xdriver.active_drive))*active))
  let lv = max(lv, vecmax(abs(v(idle))*active))
  let lv = max(lv, vecmax(abs(v(xdriver.active_drive))*active))
  let lv = max(lv, vecmax(abs(v(idle) - v(xdriver.active_drive))*active))
let vce_active_v = vce
let vbc_active_v = vbc
let lv_active_v = lv
let vce = -10
let vbc = -10
let lv = -10
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.follow_mp))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(dmain_p) - v(vdd))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.follow_mn))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(dmain_n) - v(vdd))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.follow_tp))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(dtap_p) - v(vdd))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.follow_tn))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(dtap_n) - v(vdd))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_mp))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_mp))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_mn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_mn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tp))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tp))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tn))*idle_mask))
  let vce = max(vce, vecmax((v(xdriver.pre_mn) - v(xdriver.pre_main))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.follow_mp) - v(xdriver.pre_mn))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(xdriver.pre_mp) - v(xdriver.pre_main))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.follow_mn) - v(xdriver.pre_mp))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.pre_main))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.pre_main))*idle_mask))
  let vce = max(vce, vecmax((v(xdriver.pre_tn) - v(xdriver.pre_tap))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.follow_tp) - v(xdriver.pre_tn))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(xdriver.pre_tp) - v(xdriver.pre_tap))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.follow_tn) - v(xdriver.pre_tp))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.pre_tap))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.pre_tap))*idle_mask))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.emit_main))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_mp) - v(txn))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.emit_main))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_mn) - v(txp))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.pre_mp))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_mp) - v(txp))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.pre_mn))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_mn) - v(txn))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.tail_main))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.tail_main))*idle_mask))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_main))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.dump) - v(vdd))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_main))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.dump) - v(vdd))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.emit_tap0))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tp) - v(txp))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.emit_tap0))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tn) - v(txn))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_tap0))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_tap0) - v(vdd))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.tail_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.tail_tap0))*idle_mask))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.emit_tap1))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tp) - v(txp))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.emit_tap1))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tn) - v(txn))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_tap1))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_tap1) - v(vdd))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.tail_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.tail_tap1))*idle_mask))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.emit_tap2))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tp) - v(txp))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.emit_tap2))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tn) - v(txn))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_tap2))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_tap2) - v(vdd))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.tail_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.tail_tap2))*idle_mask))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.emit_tap3))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tp) - v(txp))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.emit_tap3))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tn) - v(txn))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(vdd) - v(xdriver.emit_tap3))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_tap3) - v(vdd))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.tail_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.tail_tap3))*idle_mask))
  let vce = max(vce, vecmax((v(txn) - v(xdriver.pre_tp))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tp) - v(txn))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(txp) - v(xdriver.pre_tn))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.pre_tn) - v(txp))*idle_mask - 10*(1 - idle_mask)))
  let vce = max(vce, vecmax((v(xdriver.dump) - v(xdriver.dump_emit))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_base) - v(xdriver.dump))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.dump_emit))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.dump_emit))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.dump_emit))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.dump_switch))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.dump_emit))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.dump_switch))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.dump_emit) - v(xdriver.dump_switch))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.dump_switch))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.dump_switch))*idle_mask))
  let vce = max(vce, vecmax((v(xdriver.dump_tap0) - v(xdriver.sink_tap0))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_base) - v(xdriver.dump_tap0))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.series_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.sink_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap0) - v(xdriver.sink_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap0) - v(xdriver.series_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap0) - v(xdriver.switch_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap0) - v(xdriver.switch_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap0))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.switch_tap0))*idle_mask))
  let vce = max(vce, vecmax((v(xdriver.dump_tap1) - v(xdriver.sink_tap1))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_base) - v(xdriver.dump_tap1))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.series_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.sink_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap1) - v(xdriver.sink_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap1) - v(xdriver.series_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap1) - v(xdriver.switch_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap1) - v(xdriver.switch_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap1))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.switch_tap1))*idle_mask))
  let vce = max(vce, vecmax((v(xdriver.dump_tap2) - v(xdriver.sink_tap2))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_base) - v(xdriver.dump_tap2))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.series_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.sink_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap2) - v(xdriver.sink_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap2) - v(xdriver.series_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap2) - v(xdriver.switch_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap2) - v(xdriver.switch_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap2))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.switch_tap2))*idle_mask))
  let vce = max(vce, vecmax((v(xdriver.dump_tap3) - v(xdriver.sink_tap3))*idle_mask - 10*(1 - idle_mask)))
  let vbc = max(vbc, vecmax((v(xdriver.dump_base) - v(xdriver.dump_tap3))*idle_mask - 10*(1 - idle_mask)))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.sink_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.sink_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.series_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active) - v(xdriver.sink_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap3) - v(xdriver.sink_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap3) - v(xdriver.series_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(tap3) - v(xdriver.switch_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.series_tap3) - v(xdriver.switch_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.switch_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vgn) - v(xdriver.switch_tap3))*idle_mask))
  let lv = max(lv, vecmax(abs(v(idle) - v(vdd_lv))*idle_mask))
  let lv = max(lv, vecmax(abs(v(idle) - v(xdriver.active_drive))*idle_mask))
  let lv = max(lv, vecmax(abs(v(vdd_lv) - v(xdriver.active_drive))*idle_mask))
  let lv = max(lv, vecmax(abs(v(idle))*idle_mask))
  let lv = max(lv, vecmax(abs(v(xdriver.active_drive))*idle_mask))
  let lv = max(lv, vecmax(abs(v(idle) - v(xdriver.active_drive))*idle_mask))
let vce_idle_v = vce
let vbc_idle_v = vbc
let lv_idle_v = lv
let vce_max_v = max(vce_active_v, vce_idle_v)
let vbc_max_v = max(vbc_active_v, vbc_idle_v)
let lv_max_v = max(lv_active_v, lv_idle_v)
let tail_min_v = 10
foreach node tail_main tail_tap0 tail_tap1 tail_tap2 tail_tap3 pre_main pre_tap
  let tail_min_v = min(tail_min_v, vecmin(v(xdriver.$node)*active + 10*(1 - active)))
end

print swing_mvppd swing_long_mvppd swing_static_mvppd deemph_max_db deemph_step_db
print settle_ripple_mv pad_latency_ps mixed_pp_mvppd
print dmain_pp_mv dmain_settled_mv swing_top_mvppd pad_cm_off_v pad_cm_top_v idle_offset_mv
print vce_active_v vbc_active_v lv_active_v vce_idle_v vbc_idle_v lv_idle_v
print vce_max_v vbc_max_v lv_max_v tail_min_v
.endc
.end
