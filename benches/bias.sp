bias references under the lane load

* supplies ramp from zero, so start-up is part of the run
vsup vdd 0 pwl(0 0 200n {vdd})
vsuplv vdd_lv 0 pwl(0 0 200n {vdd_lv})
xdut vgn vcas bias_ok vdd vdd_lv 0 bias

* lane load: 400 unit tails on vgn, 40 mA of cascodes on vcas
vload dload 0 0.45
xmload dload vgn 0 0 sg13_lv_nmos w=5u l=0.5u m=400
vcload cload 0 {vdd}
xmcasc tcasc vgn 0 0 sg13_lv_nmos w=5u l=0.5u m=160
xqcasc cload vcas tcasc 0 npn13G2 Nx=10 m=16

* unit tail at 0.45 V
vunit dunit 0 0.45
xmunit dunit vgn 0 0 sg13_lv_nmos w=5u l=0.5u

.control
tran 1n 2u
meas tran vgn_v find v(vgn) at=2u
meas tran vcas_v find v(vcas) at=2u
let iunit = -i(vunit)*1e6
let ivdd = -i(vsup)*1e3
let ivddlv = -i(vsuplv)*1e3
meas tran unit_ua find iunit at=2u
meas tran i_vdd_ma find ivdd at=2u
meas tran i_vdd_lv_ma find ivddlv at=2u
meas tran cascode_tail_v find v(tcasc) at=2u
meas tran ok_time when v(bias_ok)=0.6 rise=1
meas tran ok_level find v(bias_ok) at=2u
let bias_ok_ns = ok_time*1e9
meas tran lv_level find v(vdd_lv) at=2u
let bias_ok = ok_level/lv_level
echo "bias_ok_ns = $&bias_ok_ns"
echo "bias_ok = $&bias_ok"
meas tran vgn_late find v(vgn) at=1u
let drift_mv = abs(vgn_v - vgn_late)*1e3
echo "vgn_drift_mv = $&drift_mv"
.endc
.end
