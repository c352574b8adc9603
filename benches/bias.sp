bias references under the lane load

* supplies ramp from zero, so start-up is part of the run
.param ramp=200n
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vsuplv vdd_lv 0 pwl(0 0 {ramp} {vdd_lv})
xdut vgn vcas bias_ok vdd vdd_lv 0 bias

* lane load: 400 unit tail gates on vgn, and the base current of 25 mA of cascodes on vcas
vload dload 0 0.45
xmload dload vgn 0 0 sg13_lv_nmos w=5u l=0.5u m=400
ibase vcas 0 100u
vcload cload 0 {vdd}
xqcasc cload vcas tcasc 0 npn13G2 Nx=1
xmcasc tcasc vgn 0 0 sg13_lv_nmos w=5u l=0.5u

* unit tail at 0.45 V
vunit dunit 0 0.45
xmunit dunit vgn 0 0 sg13_lv_nmos w=5u l=0.5u

* 16 tree load resistors in parallel at their swing below vdd, on a supply of their
* own; as with the 400 tails, the mean takes out each load's own mismatch
vrtop rtop 0 {vdd}
vrload rload 0 {vdd-0.25}
xrload1 rtop rload 0 rppd w=1u l=3.6u
xrload2 rtop rload 0 rppd w=1u l=3.6u
xrload3 rtop rload 0 rppd w=1u l=3.6u
xrload4 rtop rload 0 rppd w=1u l=3.6u
xrload5 rtop rload 0 rppd w=1u l=3.6u
xrload6 rtop rload 0 rppd w=1u l=3.6u
xrload7 rtop rload 0 rppd w=1u l=3.6u
xrload8 rtop rload 0 rppd w=1u l=3.6u
xrload9 rtop rload 0 rppd w=1u l=3.6u
xrload10 rtop rload 0 rppd w=1u l=3.6u
xrload11 rtop rload 0 rppd w=1u l=3.6u
xrload12 rtop rload 0 rppd w=1u l=3.6u
xrload13 rtop rload 0 rppd w=1u l=3.6u
xrload14 rtop rload 0 rppd w=1u l=3.6u
xrload15 rtop rload 0 rppd w=1u l=3.6u
xrload16 rtop rload 0 rppd w=1u l=3.6u

.control
* 5 ns largest step; at 20 ns some 105 C runs stop on a time step too small during the ramp
tran 1n 2u 0 5n
let iunit = -i(vunit)*1e6
let itail = -i(vload)*1e6/400
let ivdd = -i(vsup)*1e3
let ivddlv = -i(vsuplv)*1e3
let rload = 16*0.25/i(vrload)
meas tran vgn_v find v(vgn) at=2u
meas tran vcas_v find v(vcas) at=2u
meas tran unit_ua find iunit at=2u
meas tran tail_ua find itail at=2u
meas tran load_ohm find rload at=2u
meas tran i_vdd_ma find ivdd at=2u
meas tran i_vdd_lv_ma find ivddlv at=2u
meas tran cascode_tail_v find v(tcasc) at=2u
meas tran ok_time when v(bias_ok)=0.6 rise=1
meas tran ok_level find v(bias_ok) at=2u
meas tran lv_level find v(vdd_lv) at=2u
* the mean lane tail through the mean tree load, against 250 uA through it at tt
let ir_target_mv = 248.7
let ir_mv = tail_ua*load_ohm*1e-3
let ir_error_pct = (ir_mv/ir_target_mv - 1)*100
echo "ir_mv = $&ir_mv"
echo "ir_error_pct = $&ir_error_pct"
let bias_ok_ns = ok_time*1e9
let bias_ok = ok_level/lv_level
echo "bias_ok_ns = $&bias_ok_ns"
echo "bias_ok = $&bias_ok"
meas tran vgn_late find v(vgn) at=1u
let drift_mv = abs(vgn_v - vgn_late)*1e3
echo "vgn_drift_mv = $&drift_mv"

* worst device voltages once settled
let final = length(time) - 1
let q = v(xdut.x) - v(xdut.y)
let vce = q[final]
let q = v(xdut.x1) - 0
let vce = max(vce, q[final])
let q = v(xdut.z) - v(xdut.y)
let vce = max(vce, q[final])
let q = v(xdut.b1) - v(xdut.e)
let vce = max(vce, q[final])
let q = v(xdut.g2) - v(xdut.r)
let vce = max(vce, q[final])
let q = v(xdut.cf) - v(vgn)
let vce = max(vce, q[final])
let q = v(vdd) - v(xdut.cf)
let vce = max(vce, q[final])
let q = v(vcas)
let vce = max(vce, q[final])
let q = v(xdut.z) - v(xdut.m)
let vce = max(vce, q[final])
let q = v(xdut.y) - v(xdut.x1)
let vbc = q[final]
let q = v(xdut.x) - v(xdut.z)
let vbc = max(vbc, q[final])
let q = v(xdut.y) - v(xdut.b1)
let vbc = max(vbc, q[final])
let q = v(xdut.g2) - v(xdut.cf)
let vbc = max(vbc, q[final])
let q = v(vdd_lv) - v(xdut.z)
let vbc = max(vbc, q[final])
let q = v(xdut.b) - v(vcas)
let vbc = max(vbc, q[final])
let q = v(vdd) - v(xdut.z)
let lv = q[final]
let q = v(vdd) - v(xdut.x)
let lv = max(lv, q[final])
let q = v(vdd) - v(xdut.g2)
let lv = max(lv, q[final])
let q = v(vdd) - v(xdut.g3)
let lv = max(lv, q[final])
let q = v(xdut.s) - v(xdut.x)
let lv = max(lv, q[final])
let q = v(xdut.s) - v(xdut.z)
let lv = max(lv, q[final])
let q = v(xdut.s) - v(xdut.g3)
let lv = max(lv, q[final])
let q = v(xdut.r)
let lv = max(lv, q[final])
let q = v(xdut.m)
let lv = max(lv, q[final])
let q = v(xdut.b)
let lv = max(lv, q[final])
let q = v(vgn)
let lv = max(lv, q[final])
let vce_max_v = vce
let vbc_max_v = vbc
let lv_max_v = lv
echo "vce_max_v = $&vce_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "lv_max_v = $&lv_max_v"

* power-up in 0.5 ns with every node at zero, as the lane starts
set vgn_slow = $&vgn_v
set vcas_slow = $&vcas_v
* The fast ramps are written in ten pieces on the same line, whose corners hold the time step
* short while the supplies rise, because with a 50 ps largest step one mismatch sample stopped there
* on a time step too small. The slow ramps stay in one piece: corners there change the steps of
* that run, which then stopped on a time step too small at 67 ns at ff_cold and 27 C.
let supply = v(vdd)[length(time) - 1]
let supply_lv = v(vdd_lv)[length(time) - 1]
set pieces = ( 0 0 )
set pieces_lv = ( 0 0 )
let k = 1
dowhile k <= 10
  let corner_time = k*50e-12
  let level = supply*k/10
  let level_lv = supply_lv*k/10
  set pieces = ( $pieces $&corner_time $&level )
  set pieces_lv = ( $pieces_lv $&corner_time $&level_lv )
  let k = k + 1
end
alterparam ramp=0.5n
reset
alter @vsup[pwl] = [ $pieces ]
alter @vsuplv[pwl] = [ $pieces_lv ]
* a 50 ps largest step moves the settling times by at most 45 ps against 20 ps, for a third less CPU
tran 10p 60n 0 50p uic
let last = length(time) - 1
let vgn_end = v(vgn)[last]
let vcas_end = v(vcas)[last]
* last time either reference is outside 1% of its end value
let outside = (abs(v(vgn) - vgn_end) gt 0.01*vgn_end) or (abs(v(vcas) - vcas_end) gt 0.01*vcas_end)
let settle_ns = vecmax(outside*time)*1e9
let ok_low = v(bias_ok) lt 0.6
let ok_settle_ns = vecmax(ok_low*time)*1e9
meas tran ok_first when v(bias_ok)=0.6 rise=1
let ok_glitch_ns = ok_settle_ns - ok_first*1e9
* bias_ok must rise only after vgn is within 5% for good
let vgn_short = v(vgn) lt 0.95*vgn_end
let ok_after_vgn_ns = ok_first*1e9 - vecmax(vgn_short*time)*1e9
let powerup_vgn_mv = abs(vgn_end - $vgn_slow)*1e3
let powerup_vcas_mv = abs(vcas_end - $vcas_slow)*1e3
let kick_v = v(xdut.kick)[last]
let inject_off_v = v(vdd)[last] - v(xdut.s)[last]
echo "settle_ns = $&settle_ns"
echo "ok_settle_ns = $&ok_settle_ns"
echo "ok_glitch_ns = $&ok_glitch_ns"
echo "ok_after_vgn_ns = $&ok_after_vgn_ns"
echo "powerup_vgn_mv = $&powerup_vgn_mv"
echo "powerup_vcas_mv = $&powerup_vcas_mv"
echo "kick_v = $&kick_v"
echo "inject_off_v = $&inject_off_v"
.endc
.end
