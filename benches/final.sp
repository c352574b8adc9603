tx_final duty dac, retiming and drive into cml_driver
.param dcode=0
.param ucode={dcode + 128*(dcode < 0)}
.param d0={ucode - 2*floor(ucode/2)} d1={floor(ucode/2) - 2*floor(ucode/4)} d2={floor(ucode/4) - 2*floor(ucode/8)}
.param d3={floor(ucode/8) - 2*floor(ucode/16)} d4={floor(ucode/16) - 2*floor(ucode/32)}
.param d5={floor(ucode/32) - 2*floor(ucode/64)} d6={floor(ucode/64)}
.param pattern=0
.param ramp=0

* the lane's clock source: ck5in_p is high for 55% of each period, or 45% with duty_in=0.45
.param duty_in=0.55 amplitude=0.6
.param ck_amp={amplitude/2} ck_off={amplitude*sin(3.14159265*(duty_in - 0.5))/2} ck_cm={vdd - 0.3}
.param swing=0.28

* The operating point stalls on the bistable latches, so it starts from set latch states.
* A shunt on every node and gmin at 1e-10 made it fail at ss_bcs_cold with the sign bit set.
* The direct attempt fails wherever gmin stepping is needed, so it is cut to 50 iterations.
.option gmin=1e-12 itl1=50
.option minbreak=1e-15

* supplies, held or ramped in 0.5 ns from zero as at the lane's power-up
vdd vdd 0 pwl(0 {vdd*(1 - ramp)} 0.5n {vdd})
vdd_final vdd_final 0 pwl(0 {vdd*(1 - ramp)} 0.5n {vdd})
vdd_driver vdd_driver 0 pwl(0 {vdd*(1 - ramp)} 0.5n {vdd})
vlv vdd_lv 0 pwl(0 {vdd_lv*(1 - ramp)} 0.5n {vdd_lv})

xbias vgn vcas bias_ok vdd vdd_lv 0 bias

* clock, its common mode ramped with the supplies
vckp_cm ckp_cm 0 pwl(0 {(ck_cm + ck_off)*(1 - ramp)} 0.5n {ck_cm + ck_off})
vckn_cm ckn_cm 0 pwl(0 {(ck_cm - ck_off)*(1 - ramp)} 0.5n {ck_cm - ck_off})
vckp ckp_src ckp_cm sin(0 {ck_amp} 5g 0 0 0)
vckn ckn_src ckn_cm sin(0 {ck_amp} 5g 0 0 180)
rckp ckp_src ck5in_p 50
rckn ckn_src ck5in_n 50

* a and b from stage 2's output muxes, both mux inputs on one latch-level source
* a = 1 and b = 0, or the patterns below, which change 150 ps into each 200 ps period
* The levels hang from a top that ramps with the supplies. Held at vdd from the start, they
* forward biased the ecl_mux input collectors during the ramp and stopped the power-up run at ss_cold_high.
vdata data_top 0 pwl(0 {vdd*(1 - ramp)} 0.5n {vdd})
va_p a_source_p data_top pwl(0 0 550p 0 570p {-swing*pattern} 750p {-swing*pattern} 770p 0 950p 0 970p {-swing*pattern} 1550p {-swing*pattern} 1570p 0 1950p 0 1970p {-swing*pattern} 2150p {-swing*pattern} 2170p 0 2750p 0 2770p {-swing*pattern} 3150p {-swing*pattern} 3170p 0)
va_n a_source_n data_top pwl(0 {-swing} 550p {-swing} 570p {swing*pattern - swing} 750p {swing*pattern - swing} 770p {-swing} 950p {-swing} 970p {swing*pattern - swing} 1550p {swing*pattern - swing} 1570p {-swing} 1950p {-swing} 1970p {swing*pattern - swing} 2150p {swing*pattern - swing} 2170p {-swing} 2750p {-swing} 2770p {swing*pattern - swing} 3150p {swing*pattern - swing} 3170p {-swing})
vb_p b_source_p data_top pwl(0 {-swing} 350p {-swing} 370p {swing*pattern - swing} 950p {swing*pattern - swing} 970p {-swing} 1350p {-swing} 1370p {swing*pattern - swing} 1550p {swing*pattern - swing} 1570p {-swing} 1750p {-swing} 1770p {swing*pattern - swing} 1950p {swing*pattern - swing} 1970p {-swing} 2550p {-swing} 2570p {swing*pattern - swing} 2950p {swing*pattern - swing} 2970p {-swing} 3150p {-swing} 3170p {swing*pattern - swing})
vb_n b_source_n data_top pwl(0 0 350p 0 370p {-swing*pattern} 950p {-swing*pattern} 970p 0 1350p 0 1370p {-swing*pattern} 1550p {-swing*pattern} 1570p 0 1750p 0 1770p {-swing*pattern} 1950p {-swing*pattern} 1970p 0 2550p 0 2570p {-swing*pattern} 2950p {-swing*pattern} 2970p 0 3150p 0 3170p {-swing*pattern})
ra_p a_source_p a_in_p 50
ra_n a_source_n a_in_n 50
rb_p b_source_p b_in_p 50
rb_n b_source_n b_in_n 50
xstage_a a_in_p a_in_n a_in_p a_in_n ck2g5_p ck2g5_n a_p a_n vgn vdd 0 ecl_mux
xstage_b b_in_p b_in_n b_in_p b_in_n ck2g5_p ck2g5_n b_p b_n vgn vdd 0 ecl_mux
xc_a_p a_p 0 cparasitic c=15f
xc_a_n a_n 0 cparasitic c=15f
xc_b_p b_p 0 cparasitic c=15f
xc_b_n b_n 0 cparasitic c=15f

* duty code
vduty0 duty0 0 {vdd_lv*d0}
vduty1 duty1 0 {vdd_lv*d1}
vduty2 duty2 0 {vdd_lv*d2}
vduty3 duty3 0 {vdd_lv*d3}
vduty4 duty4 0 {vdd_lv*d4}
vduty5 duty5 0 {vdd_lv*d5}
vduty6 duty6 0 {vdd_lv*d6}

xfinal ck5in_p ck5in_n a_p a_n b_p b_n duty0 duty1 duty2 duty3 duty4 duty5 duty6 dmain_p dmain_n dtap_p dtap_n ck5_p ck5_n vgn vcas vdd_final vdd_lv 0 tx_final

* ck5 loads: the first divider, and the clock followers that open each strobe cell
* The strobe latches themselves are left out because their held states stall the operating point.
xdiv5 ck5_p ck5_n ck2g5_p ck2g5_n quadrature5_p quadrature5_n vgn vdd 0 div2
xq_strobe0_p vdd ck5_p strobe0_p 0 npn13G2 Nx=1
xq_strobe0_n vdd ck5_n strobe0_n 0 npn13G2 Nx=1
xr_strobe0_p strobe0_p 0 0 rppd w=0.5u l=28u
xr_strobe0_n strobe0_n 0 0 rppd w=0.5u l=28u
xc_strobe0_p strobe0_p 0 cparasitic c=15f
xc_strobe0_n strobe0_n 0 cparasitic c=15f
xq_strobe1_p vdd ck5_p strobe1_p 0 npn13G2 Nx=1
xq_strobe1_n vdd ck5_n strobe1_n 0 npn13G2 Nx=1
xr_strobe1_p strobe1_p 0 0 rppd w=0.5u l=28u
xr_strobe1_n strobe1_n 0 0 rppd w=0.5u l=28u
xc_strobe1_p strobe1_p 0 cparasitic c=15f
xc_strobe1_n strobe1_n 0 cparasitic c=15f

* driver, tap off, into the far-end termination and the duty detector
vtap tap_off 0 0
xdriver dmain_p dmain_n dtap_p dtap_n tap_off tap_off tap_off tap_off tap_off txp txn vgn vcas vdd_driver vdd_lv 0 cml_driver
rfar_p txp far_centre 50
rfar_n txn far_centre 50
cfar_centre far_centre 0 10p
xdet txp txn det_p det_n 0 duty_det

* latch states for the operating point, all nodes at zero for the power-up runs
.ic v(xfinal.a_master_p)={vdd*(1 - ramp)} v(xfinal.a_master_n)={(vdd - 0.23)*(1 - ramp)}
.ic v(xfinal.a_slave_p)={vdd*(1 - ramp)} v(xfinal.a_slave_n)={(vdd - 0.23)*(1 - ramp)}
.ic v(xfinal.a_late_p)={vdd*(1 - ramp)} v(xfinal.a_late_n)={(vdd - 0.23)*(1 - ramp)}
.ic v(xfinal.b_master_p)={vdd*(1 - ramp)} v(xfinal.b_master_n)={(vdd - 0.23)*(1 - ramp)}
.ic v(xfinal.b_slave_p)={vdd*(1 - ramp)} v(xfinal.b_slave_n)={(vdd - 0.23)*(1 - ramp)}
.ic v(xfinal.b_retimed_p)={vdd*(1 - ramp)} v(xfinal.b_retimed_n)={(vdd - 0.23)*(1 - ramp)}
.ic v(xfinal.b_late_p)={vdd*(1 - ramp)} v(xfinal.b_late_n)={(vdd - 0.23)*(1 - ramp)}
* dmain and dtap start balanced, so the driver pairs start near their switching temperature
* (the self-heating time constant of the output pair is about 7 ns, longer than the run)
.ic v(dmain_p)={(vdd - 0.115)*(1 - ramp)} v(dmain_n)={(vdd - 0.115)*(1 - ramp)} v(dtap_p)={(vdd - 0.115)*(1 - ramp)} v(dtap_n)={(vdd - 0.115)*(1 - ramp)}
* bias levels as a start for the operating point, which failed at tt without them
.nodeset v(vgn)={0.7*(1 - ramp)} v(vcas)={1.27*(1 - ramp)} v(xfinal.vdac)={0.5*(1 - ramp)}

* The rest of the tt operating point, with the dac gates set for the run's code, is where every
* corner's operating point starts. Newton then converges in about 30 iterations at tt, against 2400
* through gmin stepping.
* A uic run starts from these values, so they are zero in the power-up runs.
.param from_op={1 - ramp}
.nodeset v(a_in_n)={2.220*from_op} v(a_in_p)={2.500*from_op} v(a_n)={2.270*from_op} v(a_p)={2.500*from_op}
.nodeset v(b_in_n)={2.500*from_op} v(b_in_p)={2.220*from_op} v(b_n)={2.500*from_op} v(b_p)={2.270*from_op}
.nodeset v(bias_ok)={1.200*from_op} v(ck2g5_n)={2.374*from_op} v(ck2g5_p)={2.374*from_op} v(ck5_n)={2.346*from_op}
.nodeset v(ck5_p)={2.414*from_op} v(ck5in_n)={2.176*from_op} v(ck5in_p)={2.223*from_op} v(det_n)={2.033*from_op}
.nodeset v(det_p)={2.343*from_op} v(far_centre)={2.188*from_op} v(quadrature5_n)={1.584*from_op} v(quadrature5_p)={1.584*from_op}
.nodeset v(strobe0_n)={1.554*from_op} v(strobe0_p)={1.620*from_op} v(strobe1_n)={1.554*from_op} v(strobe1_p)={1.620*from_op}
.nodeset v(txn)={2.033*from_op} v(txp)={2.343*from_op} v(xbias.b)={0.844*from_op} v(xbias.b1)={1.061*from_op}
.nodeset v(xbias.cf)={1.680*from_op} v(xbias.e)={0.069*from_op} v(xbias.g2)={1.472*from_op} v(xbias.g3)={1.535*from_op}
.nodeset v(xbias.k)={0.015*from_op} v(xbias.kick)={0.000*from_op} v(xbias.m)={0.813*from_op} v(xbias.r)={0.674*from_op}
.nodeset v(xbias.s)={2.500*from_op} v(xbias.x)={1.542*from_op} v(xbias.x1)={0.759*from_op} v(xbias.y)={0.764*from_op}
.nodeset v(xbias.z)={1.837*from_op} v(xdet.m_n)={2.033*from_op} v(xdet.m_p)={2.343*from_op} v(xdiv5.ckf_n)={1.515*from_op}
.nodeset v(xdiv5.ckf_p)={1.580*from_op} v(xdiv5.m_n)={2.374*from_op} v(xdiv5.m_p)={2.374*from_op} v(xdiv5.master_data)={1.608*from_op}
.nodeset v(xdiv5.master_hold)={1.559*from_op} v(xdiv5.master_tail)={0.709*from_op} v(xdiv5.slave_data)={1.559*from_op} v(xdiv5.slave_hold)={1.608*from_op}
.nodeset v(xdiv5.slave_tail)={0.709*from_op} v(xdriver.active)={1.200*from_op} v(xdriver.active_drive)={1.200*from_op} v(xdriver.dump)={1.614*from_op}
.nodeset v(xdriver.dump_base)={1.634*from_op} v(xdriver.dump_emit)={0.768*from_op} v(xdriver.dump_switch)={0.307*from_op} v(xdriver.dump_tap0)={2.283*from_op}
.nodeset v(xdriver.dump_tap1)={2.282*from_op} v(xdriver.dump_tap2)={2.280*from_op} v(xdriver.dump_tap3)={2.275*from_op} v(xdriver.emit_main)={1.068*from_op}
.nodeset v(xdriver.emit_tap0)={1.454*from_op} v(xdriver.emit_tap1)={1.426*from_op} v(xdriver.emit_tap2)={1.424*from_op} v(xdriver.emit_tap3)={1.420*from_op}
.nodeset v(xdriver.follow_mn)={1.495*from_op} v(xdriver.follow_mp)={1.614*from_op} v(xdriver.follow_tn)={1.620*from_op} v(xdriver.follow_tp)={1.486*from_op}
.nodeset v(xdriver.pre_main)={0.724*from_op} v(xdriver.pre_mn)={1.760*from_op} v(xdriver.pre_mp)={1.954*from_op} v(xdriver.pre_tap)={0.741*from_op}
.nodeset v(xdriver.pre_tn)={1.965*from_op} v(xdriver.pre_tp)={1.760*from_op} v(xdriver.series_tap0)={0.845*from_op} v(xdriver.series_tap1)={0.845*from_op}
.nodeset v(xdriver.series_tap2)={0.845*from_op} v(xdriver.series_tap3)={0.845*from_op} v(xdriver.shift_main)={1.964*from_op} v(xdriver.shift_tap)={1.968*from_op}
.nodeset v(xdriver.sink_mn)={0.755*from_op} v(xdriver.sink_mp)={0.860*from_op} v(xdriver.sink_tap0)={0.845*from_op} v(xdriver.sink_tap1)={0.845*from_op}
.nodeset v(xdriver.sink_tap2)={0.845*from_op} v(xdriver.sink_tap3)={0.845*from_op} v(xdriver.sink_tn)={0.866*from_op} v(xdriver.sink_tp)={0.747*from_op}
.nodeset v(xdriver.switch_tap0)={0.000*from_op} v(xdriver.switch_tap1)={0.000*from_op} v(xdriver.switch_tap2)={0.000*from_op} v(xdriver.switch_tap3)={0.000*from_op}
.nodeset v(xdriver.tail_main)={0.601*from_op} v(xdriver.tail_tap0)={0.904*from_op} v(xdriver.tail_tap1)={0.872*from_op} v(xdriver.tail_tap2)={0.867*from_op}
.nodeset v(xdriver.tail_tap3)={0.863*from_op} v(xfinal.a_late_data)={1.691*from_op} v(xfinal.a_late_hold)={1.627*from_op} v(xfinal.a_late_tail)={0.636*from_op}
.nodeset v(xfinal.a_master_data)={1.695*from_op} v(xfinal.a_master_hold)={1.594*from_op} v(xfinal.a_master_tail)={0.636*from_op} v(xfinal.a_slave_data)={1.594*from_op}
.nodeset v(xfinal.a_slave_hold)={1.691*from_op} v(xfinal.a_slave_tail)={0.636*from_op} v(xfinal.b_late_data)={1.626*from_op} v(xfinal.b_late_hold)={1.694*from_op}
.nodeset v(xfinal.b_late_tail)={0.636*from_op} v(xfinal.b_master_data)={1.695*from_op} v(xfinal.b_master_hold)={1.594*from_op} v(xfinal.b_master_tail)={0.636*from_op}
.nodeset v(xfinal.b_retimed_data)={1.691*from_op} v(xfinal.b_retimed_hold)={1.626*from_op} v(xfinal.b_retimed_tail)={0.636*from_op} v(xfinal.b_slave_data)={1.594*from_op}
.nodeset v(xfinal.b_slave_hold)={1.691*from_op} v(xfinal.b_slave_tail)={0.636*from_op} v(xfinal.buffer)={1.449*from_op} v(xfinal.buffer_tail)={0.347*from_op}
.nodeset v(xfinal.centre)={2.200*from_op} v(xfinal.clock_n)={1.441*from_op} v(xfinal.clock_p)={1.506*from_op} v(xfinal.clock_sink_n)={0.794*from_op}
.nodeset v(xfinal.clock_sink_p)={0.853*from_op} v(xfinal.dac_mirror)={0.525*from_op} v(xfinal.emitter_n)={1.346*from_op} v(xfinal.emitter_p)={1.386*from_op}
.nodeset v(xfinal.first_n)={2.307*from_op} v(xfinal.first_p)={2.338*from_op} v(xfinal.main_a)={1.671*from_op} v(xfinal.main_b)={1.606*from_op}
.nodeset v(xfinal.main_tail)={0.616*from_op} v(xfinal.post_a)={1.627*from_op} v(xfinal.post_b)={1.695*from_op} v(xfinal.post_tail)={0.636*from_op}
.nodeset v(xfinal.tail_in_n)={0.837*from_op} v(xfinal.tail_in_p)={0.874*from_op} v(xstage_a.sf_n)={1.602*from_op} v(xstage_a.sf_p)={1.602*from_op}
.nodeset v(xstage_a.tail)={0.803*from_op} v(xstage_a.upper_a)={1.700*from_op} v(xstage_a.upper_b)={1.700*from_op} v(xstage_b.sf_n)={1.602*from_op}
.nodeset v(xstage_b.sf_p)={1.602*from_op} v(xstage_b.tail)={0.803*from_op} v(xstage_b.upper_a)={1.700*from_op} v(xstage_b.upper_b)={1.700*from_op}
.nodeset v(xfinal.gate_duty0_p)={0.5*d0*from_op} v(xfinal.gate_duty0_n)={0.5*(1 - d0)*from_op} v(xfinal.duty0_off)={vdd_lv*(1 - d0)*from_op} v(xfinal.gate_duty1_p)={0.5*d1*from_op}
.nodeset v(xfinal.gate_duty1_n)={0.5*(1 - d1)*from_op} v(xfinal.duty1_off)={vdd_lv*(1 - d1)*from_op} v(xfinal.gate_duty2_p)={0.5*d2*from_op} v(xfinal.gate_duty2_n)={0.5*(1 - d2)*from_op}
.nodeset v(xfinal.duty2_off)={vdd_lv*(1 - d2)*from_op} v(xfinal.gate_duty3_p)={0.5*d3*from_op} v(xfinal.gate_duty3_n)={0.5*(1 - d3)*from_op} v(xfinal.duty3_off)={vdd_lv*(1 - d3)*from_op}
.nodeset v(xfinal.gate_duty4_p)={0.5*d4*from_op} v(xfinal.gate_duty4_n)={0.5*(1 - d4)*from_op} v(xfinal.duty4_off)={vdd_lv*(1 - d4)*from_op} v(xfinal.gate_duty5_p)={0.5*d5*from_op}
.nodeset v(xfinal.gate_duty5_n)={0.5*(1 - d5)*from_op} v(xfinal.duty5_off)={vdd_lv*(1 - d5)*from_op}
.nodeset v(xfinal.gate_duty6_p)={0.5*(1 - d6)*from_op} v(xfinal.gate_duty6_n)={0.5*d6*from_op} v(xfinal.duty6_off)={vdd_lv*(1 - d6)*from_op}

.control
set noaskquit

* Even bits are those that the main mux takes from a, while ck5_p is low. A positive duty code
* lengthens the high phase of ck5_p and with it the odd bits, so even minus odd falls as the code rises.

* runs: 0, both ends and -1 (the sign bit's carry), then a walk from the interpolated zero
* until even minus odd changes sign between neighbouring codes, then the data patterns
set vbc = -10
set vce = -10
set lv = -10
set tail = 10
set step = 0
set failed = 0
set searching = 1
set walked = 0
set index = 0
set code = 0
while $searching = 1

  * Codes 0, -1 and the range ends are not run again when the walk comes back to them.
  set known = 0
  if $index gt 3
    if $code = 0
      let eo = $raw
      let eo_pad = $raw_pad
      let pad_mean = $raw_mean
      set known = 1
    end
    if $code = -1
      let eo = $carry
      let eo_pad = $carry_pad
      let pad_mean = $carry_mean
      set known = 1
    end
    if $code = 63
      let eo = $top
      let eo_pad = $top_pad
      let pad_mean = $top_mean
      set known = 1
    end
    if $code = -64
      let eo = $bottom
      let eo_pad = $bottom_pad
      let pad_mean = $bottom_mean
      set known = 1
    end
  end

  if $known = 0
    alterparam dcode = $code
    alterparam pattern = 0
    reset
    * a 4 ps largest step moves even minus odd by at most 0.25 ps (code -64) and 0.002 ps at the
    * codes around the zero against 2 ps at tt, for two thirds of the CPU
    tran 2p 2.4n 0 4p

    * even minus odd bit width over four periods, at dmain and at the pad
    let main = v(dmain_p) - v(dmain_n)
    meas tran rise1 when main=0 rise=1 td=1.2n
    meas tran rise2 when main=0 rise=2 td=1.2n
    meas tran rise3 when main=0 rise=3 td=1.2n
    meas tran rise4 when main=0 rise=4 td=1.2n
    meas tran rise5 when main=0 rise=5 td=1.2n
    meas tran fall1 when main=0 fall=1 td=1.2n
    meas tran fall2 when main=0 fall=2 td=1.2n
    meas tran fall3 when main=0 fall=3 td=1.2n
    meas tran fall4 when main=0 fall=4 td=1.2n
    meas tran fall5 when main=0 fall=5 td=1.2n
    if fall1 lt rise1
      let next1 = fall2
      let next2 = fall3
      let next3 = fall4
      let next4 = fall5
    else
      let next1 = fall1
      let next2 = fall2
      let next3 = fall3
      let next4 = fall4
    end
    let eo = 1e12*(2*(next1 + next2 + next3 + next4) - rise1 - 2*(rise2 + rise3 + rise4) - rise5)/4

    let pad = v(txp) - v(txn)
    meas tran pad_rise1 when pad=0 rise=1 td=1.3n
    meas tran pad_rise2 when pad=0 rise=2 td=1.3n
    meas tran pad_rise3 when pad=0 rise=3 td=1.3n
    meas tran pad_rise4 when pad=0 rise=4 td=1.3n
    meas tran pad_rise5 when pad=0 rise=5 td=1.3n
    meas tran pad_fall1 when pad=0 fall=1 td=1.3n
    meas tran pad_fall2 when pad=0 fall=2 td=1.3n
    meas tran pad_fall3 when pad=0 fall=3 td=1.3n
    meas tran pad_fall4 when pad=0 fall=4 td=1.3n
    meas tran pad_fall5 when pad=0 fall=5 td=1.3n
    if pad_fall1 lt pad_rise1
      let next1 = pad_fall2
      let next2 = pad_fall3
      let next3 = pad_fall4
      let next4 = pad_fall5
    else
      let next1 = pad_fall1
      let next2 = pad_fall2
      let next3 = pad_fall3
      let next4 = pad_fall4
    end
    let eo_pad = 1e12*(2*(next1 + next2 + next3 + next4) - pad_rise1 - 2*(pad_rise2 + pad_rise3 + pad_rise4) - pad_rise5)/4

    * what the detector settles to: the pad's mean over whole periods
    let start = pad_rise1
    let stop = pad_rise5
    meas tran pad_mean avg pad from=$&start to=$&stop
    let x = 1e3*pad_mean
    echo "duty code $code even minus odd $&eo ps, at the pad $&eo_pad ps, pad mean $&x mV"

    * tx_final npn base-collector and collector-emitter
    let bc = v(ck5in_p) - v(xfinal.first_n)
    let ce = v(xfinal.first_n) - v(xfinal.emitter_p)
    let bc = max(bc, v(ck5in_n) - v(xfinal.first_p))
    let ce = max(ce, v(xfinal.first_p) - v(xfinal.emitter_n))
    let bc = max(bc, v(xfinal.first_p) - v(ck5_n))
    let ce = max(ce, v(ck5_n) - v(xfinal.buffer))
    let bc = max(bc, v(xfinal.first_n) - v(ck5_p))
    let ce = max(ce, v(ck5_p) - v(xfinal.buffer))
    let bc = max(bc, v(vcas) - v(xfinal.buffer))
    let ce = max(ce, v(xfinal.buffer) - v(xfinal.buffer_tail))
    let bc = max(bc, v(ck5_p) - v(vdd_final))
    let ce = max(ce, v(vdd_final) - v(xfinal.clock_p))
    let bc = max(bc, v(ck5_n) - v(vdd_final))
    let ce = max(ce, v(vdd_final) - v(xfinal.clock_n))
    let bc = max(bc, v(a_p) - v(xfinal.a_master_n))
    let ce = max(ce, v(xfinal.a_master_n) - v(xfinal.a_master_data))
    let bc = max(bc, v(a_n) - v(xfinal.a_master_p))
    let ce = max(ce, v(xfinal.a_master_p) - v(xfinal.a_master_data))
    let bc = max(bc, v(xfinal.a_master_p) - v(xfinal.a_master_n))
    let ce = max(ce, v(xfinal.a_master_n) - v(xfinal.a_master_hold))
    let bc = max(bc, v(xfinal.a_master_n) - v(xfinal.a_master_p))
    let ce = max(ce, v(xfinal.a_master_p) - v(xfinal.a_master_hold))
    let bc = max(bc, v(xfinal.clock_n) - v(xfinal.a_master_data))
    let ce = max(ce, v(xfinal.a_master_data) - v(xfinal.a_master_tail))
    let bc = max(bc, v(xfinal.clock_p) - v(xfinal.a_master_hold))
    let ce = max(ce, v(xfinal.a_master_hold) - v(xfinal.a_master_tail))
    let bc = max(bc, v(xfinal.a_master_p) - v(xfinal.a_slave_n))
    let ce = max(ce, v(xfinal.a_slave_n) - v(xfinal.a_slave_data))
    let bc = max(bc, v(xfinal.a_master_n) - v(xfinal.a_slave_p))
    let ce = max(ce, v(xfinal.a_slave_p) - v(xfinal.a_slave_data))
    let bc = max(bc, v(xfinal.a_slave_p) - v(xfinal.a_slave_n))
    let ce = max(ce, v(xfinal.a_slave_n) - v(xfinal.a_slave_hold))
    let bc = max(bc, v(xfinal.a_slave_n) - v(xfinal.a_slave_p))
    let ce = max(ce, v(xfinal.a_slave_p) - v(xfinal.a_slave_hold))
    let bc = max(bc, v(xfinal.clock_p) - v(xfinal.a_slave_data))
    let ce = max(ce, v(xfinal.a_slave_data) - v(xfinal.a_slave_tail))
    let bc = max(bc, v(xfinal.clock_n) - v(xfinal.a_slave_hold))
    let ce = max(ce, v(xfinal.a_slave_hold) - v(xfinal.a_slave_tail))
    let bc = max(bc, v(xfinal.a_slave_p) - v(xfinal.a_late_n))
    let ce = max(ce, v(xfinal.a_late_n) - v(xfinal.a_late_data))
    let bc = max(bc, v(xfinal.a_slave_n) - v(xfinal.a_late_p))
    let ce = max(ce, v(xfinal.a_late_p) - v(xfinal.a_late_data))
    let bc = max(bc, v(xfinal.a_late_p) - v(xfinal.a_late_n))
    let ce = max(ce, v(xfinal.a_late_n) - v(xfinal.a_late_hold))
    let bc = max(bc, v(xfinal.a_late_n) - v(xfinal.a_late_p))
    let ce = max(ce, v(xfinal.a_late_p) - v(xfinal.a_late_hold))
    let bc = max(bc, v(xfinal.clock_n) - v(xfinal.a_late_data))
    let ce = max(ce, v(xfinal.a_late_data) - v(xfinal.a_late_tail))
    let bc = max(bc, v(xfinal.clock_p) - v(xfinal.a_late_hold))
    let ce = max(ce, v(xfinal.a_late_hold) - v(xfinal.a_late_tail))
    let bc = max(bc, v(b_p) - v(xfinal.b_master_n))
    let ce = max(ce, v(xfinal.b_master_n) - v(xfinal.b_master_data))
    let bc = max(bc, v(b_n) - v(xfinal.b_master_p))
    let ce = max(ce, v(xfinal.b_master_p) - v(xfinal.b_master_data))
    let bc = max(bc, v(xfinal.b_master_p) - v(xfinal.b_master_n))
    let ce = max(ce, v(xfinal.b_master_n) - v(xfinal.b_master_hold))
    let bc = max(bc, v(xfinal.b_master_n) - v(xfinal.b_master_p))
    let ce = max(ce, v(xfinal.b_master_p) - v(xfinal.b_master_hold))
    let bc = max(bc, v(xfinal.clock_n) - v(xfinal.b_master_data))
    let ce = max(ce, v(xfinal.b_master_data) - v(xfinal.b_master_tail))
    let bc = max(bc, v(xfinal.clock_p) - v(xfinal.b_master_hold))
    let ce = max(ce, v(xfinal.b_master_hold) - v(xfinal.b_master_tail))
    let bc = max(bc, v(xfinal.b_master_p) - v(xfinal.b_slave_n))
    let ce = max(ce, v(xfinal.b_slave_n) - v(xfinal.b_slave_data))
    let bc = max(bc, v(xfinal.b_master_n) - v(xfinal.b_slave_p))
    let ce = max(ce, v(xfinal.b_slave_p) - v(xfinal.b_slave_data))
    let bc = max(bc, v(xfinal.b_slave_p) - v(xfinal.b_slave_n))
    let ce = max(ce, v(xfinal.b_slave_n) - v(xfinal.b_slave_hold))
    let bc = max(bc, v(xfinal.b_slave_n) - v(xfinal.b_slave_p))
    let ce = max(ce, v(xfinal.b_slave_p) - v(xfinal.b_slave_hold))
    let bc = max(bc, v(xfinal.clock_p) - v(xfinal.b_slave_data))
    let ce = max(ce, v(xfinal.b_slave_data) - v(xfinal.b_slave_tail))
    let bc = max(bc, v(xfinal.clock_n) - v(xfinal.b_slave_hold))
    let ce = max(ce, v(xfinal.b_slave_hold) - v(xfinal.b_slave_tail))
    let bc = max(bc, v(xfinal.b_slave_p) - v(xfinal.b_retimed_n))
    let ce = max(ce, v(xfinal.b_retimed_n) - v(xfinal.b_retimed_data))
    let bc = max(bc, v(xfinal.b_slave_n) - v(xfinal.b_retimed_p))
    let ce = max(ce, v(xfinal.b_retimed_p) - v(xfinal.b_retimed_data))
    let bc = max(bc, v(xfinal.b_retimed_p) - v(xfinal.b_retimed_n))
    let ce = max(ce, v(xfinal.b_retimed_n) - v(xfinal.b_retimed_hold))
    let bc = max(bc, v(xfinal.b_retimed_n) - v(xfinal.b_retimed_p))
    let ce = max(ce, v(xfinal.b_retimed_p) - v(xfinal.b_retimed_hold))
    let bc = max(bc, v(xfinal.clock_n) - v(xfinal.b_retimed_data))
    let ce = max(ce, v(xfinal.b_retimed_data) - v(xfinal.b_retimed_tail))
    let bc = max(bc, v(xfinal.clock_p) - v(xfinal.b_retimed_hold))
    let ce = max(ce, v(xfinal.b_retimed_hold) - v(xfinal.b_retimed_tail))
    let bc = max(bc, v(xfinal.b_retimed_p) - v(xfinal.b_late_n))
    let ce = max(ce, v(xfinal.b_late_n) - v(xfinal.b_late_data))
    let bc = max(bc, v(xfinal.b_retimed_n) - v(xfinal.b_late_p))
    let ce = max(ce, v(xfinal.b_late_p) - v(xfinal.b_late_data))
    let bc = max(bc, v(xfinal.b_late_p) - v(xfinal.b_late_n))
    let ce = max(ce, v(xfinal.b_late_n) - v(xfinal.b_late_hold))
    let bc = max(bc, v(xfinal.b_late_n) - v(xfinal.b_late_p))
    let ce = max(ce, v(xfinal.b_late_p) - v(xfinal.b_late_hold))
    let bc = max(bc, v(xfinal.clock_p) - v(xfinal.b_late_data))
    let ce = max(ce, v(xfinal.b_late_data) - v(xfinal.b_late_tail))
    let bc = max(bc, v(xfinal.clock_n) - v(xfinal.b_late_hold))
    let ce = max(ce, v(xfinal.b_late_hold) - v(xfinal.b_late_tail))
    let bc = max(bc, v(xfinal.a_slave_p) - v(dmain_n))
    let ce = max(ce, v(dmain_n) - v(xfinal.main_a))
    let bc = max(bc, v(xfinal.a_slave_n) - v(dmain_p))
    let ce = max(ce, v(dmain_p) - v(xfinal.main_a))
    let bc = max(bc, v(xfinal.b_retimed_p) - v(dmain_n))
    let ce = max(ce, v(dmain_n) - v(xfinal.main_b))
    let bc = max(bc, v(xfinal.b_retimed_n) - v(dmain_p))
    let ce = max(ce, v(dmain_p) - v(xfinal.main_b))
    let bc = max(bc, v(xfinal.clock_n) - v(xfinal.main_a))
    let ce = max(ce, v(xfinal.main_a) - v(xfinal.main_tail))
    let bc = max(bc, v(xfinal.clock_p) - v(xfinal.main_b))
    let ce = max(ce, v(xfinal.main_b) - v(xfinal.main_tail))
    let bc = max(bc, v(xfinal.a_late_p) - v(dtap_n))
    let ce = max(ce, v(dtap_n) - v(xfinal.post_a))
    let bc = max(bc, v(xfinal.a_late_n) - v(dtap_p))
    let ce = max(ce, v(dtap_p) - v(xfinal.post_a))
    let bc = max(bc, v(xfinal.b_late_p) - v(dtap_n))
    let ce = max(ce, v(dtap_n) - v(xfinal.post_b))
    let bc = max(bc, v(xfinal.b_late_n) - v(dtap_p))
    let ce = max(ce, v(dtap_p) - v(xfinal.post_b))
    let bc = max(bc, v(xfinal.clock_p) - v(xfinal.post_a))
    let ce = max(ce, v(xfinal.post_a) - v(xfinal.post_tail))
    let bc = max(bc, v(xfinal.clock_n) - v(xfinal.post_b))
    let ce = max(ce, v(xfinal.post_b) - v(xfinal.post_tail))
    let x = vecmax(bc)
    if x gt $vbc
      set vbc = "$&x"
    end
    let x = vecmax(ce)
    if x gt $vce
      set vce = "$&x"
    end

    * tx_final lv devices, sources and bulks at gnd or vdd_lv
    let x = vecmax(v(vdd_lv))
    foreach node tail_in_p tail_in_n clock_sink_p clock_sink_n buffer_tail a_master_tail a_slave_tail a_late_tail b_master_tail b_slave_tail b_retimed_tail b_late_tail main_tail post_tail dac_mirror vdac gate_duty0_p gate_duty0_n gate_duty1_p gate_duty1_n gate_duty2_p gate_duty2_n gate_duty3_p gate_duty3_n gate_duty4_p gate_duty4_n gate_duty5_p gate_duty5_n gate_duty6_p gate_duty6_n
      let y = vecmax(v(xfinal.$node))
      let x = max(x, y)
    end
    if x gt $lv
      set lv = "$&x"
    end
    foreach node tail_in_p tail_in_n clock_sink_p clock_sink_n buffer_tail a_master_tail a_slave_tail a_late_tail b_master_tail b_slave_tail b_retimed_tail b_late_tail main_tail post_tail
      let x = vecmin(v(xfinal.$node))
      if x lt $tail
        set tail = "$&x"
      end
    end
  else
    let x = 1e3*pad_mean
    echo "duty code $code as run before: even minus odd $&eo ps, at the pad $&eo_pad ps, pad mean $&x mV"
  end

  if $index = 0
    set raw = "$&eo"
    set raw_pad = "$&eo_pad"
    let x = pad_mean
    set raw_mean = "$&x"
    meas tran current_final avg i(vdd_final) from=1.2n to=2.2n
    meas tran current_driver avg i(vdd_driver) from=1.2n to=2.2n
    let x = -1000*current_final
    set i_final = "$&x"
    let x = -1000*current_driver
    set i_driver = "$&x"
    let x = mean(v(ckp_cm) - v(ckn_cm)) gt 0
    set lane_clock = "$&x"
    set code = 63
  end
  if $index = 1
    set top = "$&eo"
    set top_pad = "$&eo_pad"
    let x = pad_mean
    set top_mean = "$&x"
    set code = -64
  end
  if $index = 2
    set bottom = "$&eo"
    set bottom_pad = "$&eo_pad"
    let x = pad_mean
    set bottom_mean = "$&x"
    set code = -1
  end
  if $index = 3
    set carry = "$&eo"
    set carry_pad = "$&eo_pad"
    let x = pad_mean
    set carry_mean = "$&x"
    let x = abs(eo - ($raw))
    set step = "$&x"

    * zero of even minus odd between code 0 and the end on the other side of it
    if ($raw)*($bottom) le 0
      let zero = -64*($raw)/(($raw) - ($bottom))
    else
      if ($raw)*($top) le 0
        let zero = 63*($raw)/(($raw) - ($top))
      else
        let gain = (($top) - ($bottom))/127
        let zero = 0 - ($raw)/gain
        set failed = 1
        set searching = 0
        echo "error: even minus odd keeps one sign over the whole duty code range"
      end
    end
    set zero = "$&zero"
    let x = floor($zero + 0.5)
    set code = "$&x"
    set previous = 1000
  end
  if $index gt 3
    if $previous lt 1000
      let x = abs(eo - ($previous))
      let x = max(x, $step)
      set step = "$&x"
      if ($previous)*eo le 0
        set searching = 0
        if abs(eo) lt abs(($previous))
          let x = abs(eo)
          set residual = "$&x"
          set chosen = $code
          set chosen_pad = "$&eo_pad"
          let x = pad_mean
          set chosen_mean = "$&x"
        else
          set residual = $previous_abs
          set chosen = $previous_code
          set chosen_pad = $previous_pad
          set chosen_mean = $previous_mean
        end
      end
    end
    set previous = "$&eo"
    let x = abs(eo)
    set previous_abs = "$&x"
    set previous_code = $code
    set previous_pad = "$&eo_pad"
    let x = pad_mean
    set previous_mean = "$&x"

    * walk toward the zero, the way the range ends say the code moves even minus odd
    if $searching = 1
      let x = $code + (($top) lt ($bottom))*(2*(eo gt 0) - 1) - (($top) gt ($bottom))*(2*(eo gt 0) - 1)
      set code = "$&x"
      let walked = $walked + 1
      set walked = "$&walked"
      if $walked gt 6
        set failed = 1
        set searching = 0
        echo "error: no sign change of even minus odd within six codes of the interpolated zero"
      end
      if $code gt 63
        set failed = 1
        set searching = 0
        echo "error: the zero of even minus odd lies above code 63"
      end
      if $code lt -64
        set failed = 1
        set searching = 0
        echo "error: the zero of even minus odd lies below code -64"
      end
    end
  end
  let index = $index + 1
  set index = "$&index"
end

* The power-up and data runs are left out with the other clock sign. The power-up drift scales with
* even minus odd at the code run, so it only mirrors, and the data run is at the corrected code.
set settle = 0
set settled = 0
if $lane_clock = 1
  * power-up runs at the lane's probe codes and at the chosen code
  * Even minus odd at the pad is taken over ten periods from 11 ns and from 13 ns after the start of
  * the supply ramp; their difference is what the lane's probes see of a duty that is still moving.
  if $failed = 0
    foreach settle_code -22 21 $chosen
      alterparam dcode = $settle_code
      alterparam pattern = 0
      alterparam ramp = 1
      reset
      * At code 21 and tt the change from 11 to 13 ns reads 0.258 ps at a 2 ps largest step,
      * 0.274 ps at 4 ps and 0.251 ps at 8 ps, so 8 ps is as close as 4 ps for 62% of the CPU.
      tran 2p 15.4n 0 8p uic

      * dac reference from power-up, against its level at the end of the run
      meas tran vdac_end find v(xfinal.vdac) at=15.3n
      meas tran vdac_early find v(xfinal.vdac) at=6n
      meas tran vdac_late find v(xfinal.vdac) at=10n
      let x = 1e3*(vdac_early - vdac_end)
      let y = 1e3*(vdac_late - vdac_end)
      echo "power-up at duty code $settle_code: vdac $&x mV from its 15.3 ns level at 6 ns, $&y mV at 10 ns"

      let pad = v(txp) - v(txn)
      foreach window 11n 13n
        meas tran first_rise when pad=0 rise=1 td=$window
        meas tran first_fall when pad=0 fall=1 td=$window
        let later = first_fall lt first_rise
        let total = 0
        let periods = 0
        let k = 1
        while k le 10
          let kf = k + later
          let kr = k + 1
          unlet this_rise this_fall next_rise
          meas tran this_rise when pad=0 rise=$&k td=$window
          meas tran this_fall when pad=0 fall=$&kf td=$window
          meas tran next_rise when pad=0 rise=$&kr td=$window
          let total = total + 2*this_fall - this_rise - next_rise
          let periods = periods + (this_rise lt this_fall)*(this_fall lt next_rise)
          let k = k + 1
        end

        * a missed crossing leaves a period out of the count, and the settling figure with it
        if periods ne 10
          set settled = -10
          echo "error: $&periods of ten periods found from $window in the power-up run at duty code $settle_code"
        end
        let x = 1e12*total/10
        if $window = 11n
          set early = "$&x"
        else
          set late = "$&x"
        end
      end
      let x = ($late) - ($early)
      echo "power-up at duty code $settle_code: even minus odd at the pad $early ps from 11 ns, $late ps from 13 ns"
      if abs(x) gt $settle
        let x = abs(x)
        set settle = "$&x"
      end
      let settled = $settled + 1
      set settled = "$&settled"
    end
    alterparam ramp = 0
  end

  * data patterns at the chosen code, to check the retiming order
  if $failed = 0
    alterparam dcode = $chosen
  else
    alterparam dcode = 0
  end
  alterparam pattern = 1
  reset
  tran 2p 3.4n 0 4p

  * sample dmain and dtap mid-bit, from the first dmain edge after 1 ns
  let main = v(dmain_p) - v(dmain_n)
  let late = v(dtap_p) - v(dtap_n)
  meas tran edge when main=0 cross=1 td=1n
  let main_bits = vector(16)
  let late_bits = vector(16)
  let n = 0
  while n lt 16
    let t = edge + 50p + n*100p
    meas tran sample find main at=$&t
    let main_bits[n] = sample gt 0
    meas tran sample find late at=$&t
    let late_bits[n] = sample gt 0
    let n = n + 1
  end

  * expected stream a0 b0 a1 b1 ..., searched over the latency
  compose a_bits values 1 1 0 1 0 0 0 1 1 0 1 1 1 0 0 1
  compose b_bits values 0 1 1 1 0 0 1 0 1 0 0 0 1 1 0 1
  let expected = vector(32)
  let k = 0
  while k lt 16
    let expected[2*k] = a_bits[k]
    let expected[2*k + 1] = b_bits[k]
    let k = k + 1
  end
  let fewest = 100
  let shift = 0
  while shift lt 17
    let wrong = 0
    let n = 0
    while n lt 16
      let wrong = wrong + abs(main_bits[n] - expected[n + shift])
      let n = n + 1
    end
    if wrong lt fewest
      let fewest = wrong
    end
    let shift = shift + 1
  end

  * dtap must be dmain one unit interval late
  let n = 1
  while n lt 16
    let fewest = fewest + abs(late_bits[n] - main_bits[n - 1])
    let n = n + 1
  end
  let order_errors = fewest

  * dmain 20 to 80% edges into the driver
  meas tran main_high max main from=1.2n to=3.4n
  meas tran main_low min main from=1.2n to=3.4n
  let level_low = main_low + 0.2*(main_high - main_low)
  let level_high = main_low + 0.8*(main_high - main_low)
  meas tran rise_start when main=$&level_low rise=1 td=1.2n
  meas tran rise_end when main=$&level_high rise=1 td=$&rise_start
  meas tran fall_start when main=$&level_high fall=1 td=1.2n
  meas tran fall_end when main=$&level_low fall=1 td=$&fall_start
  let dmain_rise_ps = 1e12*(rise_end - rise_start)
  let dmain_fall_ps = 1e12*(fall_end - fall_start)

  let dmain_high_v = vecmax(v(dmain_p))
  let dmain_low_v = vecmin(v(dmain_p))
  let dtap_high_v = vecmax(v(dtap_p))
  let dtap_low_v = vecmin(v(dtap_p))
  let driver_base_high_v = vecmax(v(xdriver.pre_mp))
  let driver_base_low_v = vecmin(v(xdriver.pre_mp))
  let pad = v(txp) - v(txn)
  meas tran pad_high max pad from=1.5n to=3.4n
  meas tran pad_low min pad from=1.5n to=3.4n
  let pad_swing_mvppd = 1e3*(pad_high - pad_low)
  print dmain_rise_ps dmain_fall_ps order_errors dmain_high_v dmain_low_v dtap_high_v dtap_low_v driver_base_high_v driver_base_low_v pad_swing_mvppd
end

* figures of the duty dac
let duty_ps_per_code = abs(($bottom) - ($top))/127
let duty_sign = (($top) gt ($bottom)) - (($top) lt ($bottom))
let duty_reach_high_ps = ($raw) - ($top)
let duty_reach_low_ps = ($bottom) - ($raw)
let duty_margin_high_ps = 0 - ($top)
let duty_margin_low_ps = $bottom
let duty_step_ps = max($step, duty_ps_per_code)
let duty_zero_code = $zero
let even_odd_raw_ps = $raw
let even_odd_raw_pad_ps = $raw_pad
print even_odd_raw_ps even_odd_raw_pad_ps duty_ps_per_code duty_sign duty_reach_high_ps duty_reach_low_ps duty_margin_high_ps duty_margin_low_ps duty_step_ps duty_zero_code

* The corrected figures are printed only when the walk found a sign change inside the code range,
* so a zero off the range leaves them missing and the run fails.
if $failed = 0
  let duty_code = $chosen
  let even_odd_ps = $residual
  let even_odd_pad_ps = $chosen_pad

  * pad even minus odd left where the detector reads zero, from the pad mean's slope over the range
  let mean_per_ps = (($bottom_mean) - ($top_mean))/(($bottom_pad) - ($top_pad))
  let detector_error_ps = ($chosen_pad) - ($chosen_mean)/mean_per_ps
  let detector_mv_per_ps = 1e3*mean_per_ps
  print duty_code even_odd_ps even_odd_pad_ps detector_error_ps detector_mv_per_ps
end

if $settled = 3
  let settle_ps = $settle
  print settle_ps
end

let i_final_ma = $i_final
let i_driver_ma = $i_driver
let vbc_max_v = $vbc
let vce_max_v = $vce
let lv_max_v = $lv
let tail_min_v = $tail
print i_final_ma i_driver_ma vbc_max_v vce_max_v lv_max_v tail_min_v
.endc
.end
