cmos front end from the 5 GHz clock through both dividers and the phase select to stage 1, words from kit flops on clk312

.include levels/mux2.spice
.include levels/stage1.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

.param tstop=20.4n
* compare only words loaded after this time
.param tcompare=6n
* a clk312 edge before tsupply can be the supply ramp itself, and device voltages are judged
* once the supplies and the bias have settled
.param tsupply=1n
.param tsettled=4n

* supplies ramp from zero in 0.5 ns as in the lane, one source a cell group
vdd vdd 0 pwl(0 0 0.5n {vdd})
vdd_c2e vdd_c2e 0 pwl(0 0 0.5n {vdd})
vdd_lv vdd_lv 0 pwl(0 0 0.5n {vdd_lv})
vlv_clock lv_clock 0 pwl(0 0 0.5n {vdd_lv})
vdd_select vdd_select 0 pwl(0 0 0.5n {vdd})
vlv_select lv_select 0 pwl(0 0 0.5n {vdd_lv})
vlv_divider lv_divider 0 pwl(0 0 0.5n {vdd_lv})
vlv_serial lv_serial 0 pwl(0 0 0.5n {vdd_lv})
vlv_c2e lv_c2e 0 pwl(0 0 0.5n {vdd_lv})
vbench vdd_bench 0 {vdd_lv}

xbias vgn vcas bias_ok vdd vdd_lv 0 bias
xw_vgn vgn 0 cparasitic c=200f

* 5 GHz clock at ck5 levels from 50 ohm, its common mode rising with the supply
vck5_level ck5_level 0 pwl(0 0 0.5n {vdd - 0.125})
vck5_p ck5_source_p ck5_level sin(0 0.125 5g 0 0 0)
vck5_n ck5_source_n ck5_level sin(0 0.125 5g 0 0 180)
rck5_p ck5_source_p ck5_p 50
rck5_n ck5_source_n ck5_n 50

* dividers
xdivider5 ck5_p ck5_n ck2g5_p ck2g5_n quadrature5_p quadrature5_n vgn vdd 0 div2
xdivider2g5 ck2g5_p ck2g5_n ck1g25_p ck1g25_n quadrature1g25_p quadrature1g25_n vgn vdd 0 div2
.ic v(xdivider5.m_p)=0.02 v(xdivider2g5.m_p)=0.02

* route loads as in the lane
xw_ck5_p ck5_p 0 cparasitic c=40f
xw_ck5_n ck5_n 0 cparasitic c=40f
xw_ck2g5_p ck2g5_p 0 cparasitic c=30f
xw_ck2g5_n ck2g5_n 0 cparasitic c=30f
xw_ck1g25_p ck1g25_p 0 cparasitic c=20f
xw_ck1g25_n ck1g25_n 0 cparasitic c=20f
xw_quadrature1g25_p quadrature1g25_p 0 cparasitic c=10f
xw_quadrature1g25_n quadrature1g25_n 0 cparasitic c=10f
xw_launch_p launch_p 0 cparasitic c=10f
xw_launch_n launch_n 0 cparasitic c=10f
xw_clk1g25 clk1g25 0 cparasitic c=60f
xw_clk312 clk312 0 cparasitic c=40f
* stage 2 and both strobe blocks on ck2g5, their clock route and follower bases
xw_stage2_p ck2g5_p 0 cparasitic c=40f
xw_stage2_n ck2g5_n 0 cparasitic c=40f

* phase code, set by the bench script
.param phase0=0 phase1=0
vphase0 phase0 0 {phase0 * vdd_lv}
vphase1 phase1 0 {phase1 * vdd_lv}
.csparam phase0={phase0}
.csparam phase1={phase1}

* front end
xphase ck1g25_p ck1g25_n quadrature1g25_p quadrature1g25_n phase0 phase1 launch_p launch_n
+ vgn vcas vdd_select lv_select 0 phase_sel
xcmos launch_p launch_n clk1g25 vdd lv_clock 0 cml2cmos
xcdiv clk1g25 clk312 lv_divider 0 cdiv4
xser0 d0_0 d0_1 d0_2 d0_3 clk1g25 clk312 q0 lv_serial 0 ser4
xser1 d1_0 d1_1 d1_2 d1_3 clk1g25 clk312 q1 lv_serial 0 ser4
xser2 d2_0 d2_1 d2_2 d2_3 clk1g25 clk312 q2 lv_serial 0 ser4
xser3 d3_0 d3_1 d3_2 d3_3 clk1g25 clk312 q3 lv_serial 0 ser4
xser4 d4_0 d4_1 d4_2 d4_3 clk1g25 clk312 q4 lv_serial 0 ser4
xser5 d5_0 d5_1 d5_2 d5_3 clk1g25 clk312 q5 lv_serial 0 ser4
xser6 d6_0 d6_1 d6_2 d6_3 clk1g25 clk312 q6 lv_serial 0 ser4
xser7 d7_0 d7_1 d7_2 d7_3 clk1g25 clk312 q7 lv_serial 0 ser4
xser8 d8_0 d8_1 d8_2 d8_3 clk1g25 clk312 q8 lv_serial 0 ser4
xc2e0 q0 l0_p l0_n vgn vcas vdd_c2e lv_c2e 0 c2e
xc2e1 q1 l1_p l1_n vgn vcas vdd_c2e lv_c2e 0 c2e
xc2e2 q2 l2_p l2_n vgn vcas vdd_c2e lv_c2e 0 c2e
xc2e3 q3 l3_p l3_n vgn vcas vdd_c2e lv_c2e 0 c2e
xc2e4 q4 l4_p l4_n vgn vcas vdd_c2e lv_c2e 0 c2e
xc2e5 q5 l5_p l5_n vgn vcas vdd_c2e lv_c2e 0 c2e
xc2e6 q6 l6_p l6_n vgn vcas vdd_c2e lv_c2e 0 c2e
xc2e7 q7 l7_p l7_n vgn vcas vdd_c2e lv_c2e 0 c2e
xc2e8 q8 l8_p l8_n vgn vcas vdd_c2e lv_c2e 0 c2e

* stage 1 samples and loads the nine lanes
xstage1 l0_p l0_n l1_p l1_n l2_p l2_n l3_p l3_n l4_p l4_n l5_p l5_n l6_p l6_n l7_p l7_n
+ l8_p l8_n ck1g25_p ck1g25_n m0_p m0_n m1_p m1_n m2_p m2_n m3_p m3_n so_p so_n vgn vdd 0 stage1

* word source
* a prbs7 register of xspice flops on clk312 stands for the logic, which launches 300 ps after the
* clk312 rise as the lane's word rom does, and each pin is driven through its own kit buffer. the
* bridge's default 1 ns delay had put the launch 1.2 ns after the rise
.model threshold adc_bridge(in_low={vdd_lv / 2 - 0.05} in_high={vdd_lv / 2 + 0.05} rise_delay=1p fall_delay=1p)
.model register d_dff(clk_delay=300p set_delay=300p reset_delay=300p ic=0)
.model feedback_gate d_xnor(rise_delay=50p fall_delay=50p)
.model levels dac_bridge(out_low=0 out_high={vdd_lv} t_rise=50p t_fall=50p)
aword_clock [clk312] [word_clock] threshold
afeedback [state5 state6] feedback feedback_gate
astate0 feedback word_clock null null state0 null register
astate1 state0 word_clock null null state1 null register
astate2 state1 word_clock null null state2 null register
astate3 state2 word_clock null null state3 null register
astate4 state3 word_clock null null state4 null register
astate5 state4 word_clock null null state5 null register
astate6 state5 word_clock null null state6 null register
* pin d{lane}_{bit} takes state bit (4 lane + bit) mod 7
aword0 [state0 state1 state2 state3] [word0_0 word0_1 word0_2 word0_3] levels
aword1 [state4 state5 state6 state0] [word1_0 word1_1 word1_2 word1_3] levels
aword2 [state1 state2 state3 state4] [word2_0 word2_1 word2_2 word2_3] levels
aword3 [state5 state6 state0 state1] [word3_0 word3_1 word3_2 word3_3] levels
aword4 [state2 state3 state4 state5] [word4_0 word4_1 word4_2 word4_3] levels
aword5 [state6 state0 state1 state2] [word5_0 word5_1 word5_2 word5_3] levels
aword6 [state3 state4 state5 state6] [word6_0 word6_1 word6_2 word6_3] levels
aword7 [state0 state1 state2 state3] [word7_0 word7_1 word7_2 word7_3] levels
aword8 [state4 state5 state6 state0] [word8_0 word8_1 word8_2 word8_3] levels
xpin0_0 d0_0 word0_0 vdd_bench 0 sg13g2_buf_2
xpin0_1 d0_1 word0_1 vdd_bench 0 sg13g2_buf_2
xpin0_2 d0_2 word0_2 vdd_bench 0 sg13g2_buf_2
xpin0_3 d0_3 word0_3 vdd_bench 0 sg13g2_buf_2
xpin1_0 d1_0 word1_0 vdd_bench 0 sg13g2_buf_2
xpin1_1 d1_1 word1_1 vdd_bench 0 sg13g2_buf_2
xpin1_2 d1_2 word1_2 vdd_bench 0 sg13g2_buf_2
xpin1_3 d1_3 word1_3 vdd_bench 0 sg13g2_buf_2
xpin2_0 d2_0 word2_0 vdd_bench 0 sg13g2_buf_2
xpin2_1 d2_1 word2_1 vdd_bench 0 sg13g2_buf_2
xpin2_2 d2_2 word2_2 vdd_bench 0 sg13g2_buf_2
xpin2_3 d2_3 word2_3 vdd_bench 0 sg13g2_buf_2
xpin3_0 d3_0 word3_0 vdd_bench 0 sg13g2_buf_2
xpin3_1 d3_1 word3_1 vdd_bench 0 sg13g2_buf_2
xpin3_2 d3_2 word3_2 vdd_bench 0 sg13g2_buf_2
xpin3_3 d3_3 word3_3 vdd_bench 0 sg13g2_buf_2
xpin4_0 d4_0 word4_0 vdd_bench 0 sg13g2_buf_2
xpin4_1 d4_1 word4_1 vdd_bench 0 sg13g2_buf_2
xpin4_2 d4_2 word4_2 vdd_bench 0 sg13g2_buf_2
xpin4_3 d4_3 word4_3 vdd_bench 0 sg13g2_buf_2
xpin5_0 d5_0 word5_0 vdd_bench 0 sg13g2_buf_2
xpin5_1 d5_1 word5_1 vdd_bench 0 sg13g2_buf_2
xpin5_2 d5_2 word5_2 vdd_bench 0 sg13g2_buf_2
xpin5_3 d5_3 word5_3 vdd_bench 0 sg13g2_buf_2
xpin6_0 d6_0 word6_0 vdd_bench 0 sg13g2_buf_2
xpin6_1 d6_1 word6_1 vdd_bench 0 sg13g2_buf_2
xpin6_2 d6_2 word6_2 vdd_bench 0 sg13g2_buf_2
xpin6_3 d6_3 word6_3 vdd_bench 0 sg13g2_buf_2
xpin7_0 d7_0 word7_0 vdd_bench 0 sg13g2_buf_2
xpin7_1 d7_1 word7_1 vdd_bench 0 sg13g2_buf_2
xpin7_2 d7_2 word7_2 vdd_bench 0 sg13g2_buf_2
xpin7_3 d7_3 word7_3 vdd_bench 0 sg13g2_buf_2
xpin8_0 d8_0 word8_0 vdd_bench 0 sg13g2_buf_2
xpin8_1 d8_1 word8_1 vdd_bench 0 sg13g2_buf_2
xpin8_2 d8_2 word8_2 vdd_bench 0 sg13g2_buf_2
xpin8_3 d8_3 word8_3 vdd_bench 0 sg13g2_buf_2

.options klu method=gear reltol=1e-3 abstol=1e-11 vntol=1e-5 minbreak=1e-15
.tran 5p {tstop} 0 5p uic
.csparam tcompare={tcompare}
.csparam tsupply={tsupply}
.csparam tsettled={tsettled}

.control
set noaskquit
set lanes = ( 0 1 2 3 4 5 6 7 8 )
set ser4_nodes = ( clock_inverse clock phase_master phase_held phase_master_keep phase_slave phase phase_slave_keep late_master late_held late_master_keep late_slave late late_slave_keep late_inverse window load_inverse load select_inverse bit3_master bit3_held bit3_master_keep bit3_slave bit3 bit3_slave_keep next2 bit2_master bit2_held bit2_master_keep bit2_slave bit2 bit2_slave_keep next1 bit1_master bit1_held bit1_master_keep bit1_slave bit1 bit1_slave_keep next0 bit0_master bit0_held bit0_master_keep bit0_slave bit0_slave_keep )
set cdiv4_nodes = ( clock_inverse clock state1_inverse first_master first_held first_master_keep first_slave state0 first_slave_keep second_master second_held second_master_keep second_slave state1 second_slave_keep drive )
set cml2cmos_nodes = ( gate_p gate_n first_p first_n second_p second_n drive drive_dummy )
set select_nodes = ( q_base_p q_base_n qm_base_p qm_base_n level emitter0 emitter1 emitter2 emitter3 )
set select_lv_nodes = ( tail0 tail1 tail2 tail3 gate0 gate1 gate2 gate3 phase0_inverse phase1_inverse enable0 enable1 enable2 enable3 disable0 disable1 disable2 disable3 stack0 stack1 stack2 stack3 )
set c2e_nodes = ( inverse true emitter_n emitter_p tail lower_n lower_p upper )

* probes
save v(ck1g25_p) v(ck1g25_n) v(quadrature1g25_p) v(quadrature1g25_n) v(launch_p) v(launch_n) v(clk1g25) v(clk312) v(vdd_lv) v(vgn) v(vcas) v(vdd_c2e)
save i(vdd_select) i(vlv_select) i(vdd_c2e) i(vlv_clock) i(vlv_divider) i(vlv_serial) i(vlv_c2e)
foreach lane $lanes
  save v(q$lane) v(l{$lane}_p) v(l{$lane}_n) v(d{$lane}_0) v(d{$lane}_1) v(d{$lane}_2) v(d{$lane}_3)
  foreach node $ser4_nodes
    save v(xser{$lane}.{$node})
  end
  foreach node $c2e_nodes
    save v(xc2e{$lane}.{$node})
  end
end
foreach node $cdiv4_nodes
  save v(xcdiv.{$node})
end
foreach node $cml2cmos_nodes
  save v(xcmos.{$node})
end
foreach node $select_nodes
  save v(xphase.{$node})
end
foreach node $select_lv_nodes
  save v(xphase.{$node})
end
save v(xstage1.xmux0.a_slave_p) v(xstage1.xmux0.a_slave_n) v(xstage1.xmux1.a_slave_p) v(xstage1.xmux1.a_slave_n)
save v(xstage1.xmux2.a_slave_p) v(xstage1.xmux2.a_slave_n) v(xstage1.xmux3.a_slave_p) v(xstage1.xmux3.a_slave_n)
save v(xstage1.xmux0.b_slave_p) v(xstage1.xmux0.b_slave_n) v(xstage1.xmux1.b_slave_p) v(xstage1.xmux1.b_slave_n)
save v(xstage1.xmux2.b_slave_p) v(xstage1.xmux2.b_slave_n) v(xstage1.xmux3.b_slave_p) v(xstage1.xmux3.b_slave_n)
save v(so_p) v(so_n)

run
linearize
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2
let n = length(time)
let step = time[1] - time[0]
let early = time[0, n - 2]
let half = v(vdd_lv)[n - 1] / 2
let period = 800p
let never = 1

* crossings: rise and fall flags between points k and k + 1 and the interpolated time
let s = v(ck1g25_p) - v(ck1g25_n)
let a = s[0, n - 2]
let b = s[1, n - 1]
let sample_up = (a lt 0) and (b ge 0)
let sample_when = early + step * a / (a - b + (a eq b))
* the divider phase that the code selects, and the cml2cmos input behind the select
let s = (v(quadrature1g25_p) - v(quadrature1g25_n)) * (1 - phase0) + (v(ck1g25_p) - v(ck1g25_n)) * phase0
let s = s * (1 - 2 * phase1)
let a = s[0, n - 2]
let b = s[1, n - 1]
let chosen_up = (a lt 0) and (b ge 0)
let chosen_when = early + step * a / (a - b + (a eq b))
let s = v(launch_p) - v(launch_n)
let a = s[0, n - 2]
let b = s[1, n - 1]
let input_up = (a lt 0) and (b ge 0)
let input_when = early + step * a / (a - b + (a eq b))
let s = v(clk1g25) - half
let a = s[0, n - 2]
let b = s[1, n - 1]
let clock_up = (a lt 0) and (b ge 0)
let clock_when = early + step * a / (a - b + (a eq b))
let s = v(clk312) - half
let a = s[0, n - 2]
let b = s[1, n - 1]
let divided_down = (a ge 0) and (b lt 0)
let divided_up = (a lt 0) and (b ge 0)
let divided_when = early + step * a / (a - b + (a eq b))
foreach lane $lanes
  let s = v(q$lane) - half
  let a = s[0, n - 2]
  let b = s[1, n - 1]
  let serial_flip$lane = (a lt 0) ne (b lt 0)
  let serial_when$lane = early + step * a / (a - b + (a eq b))
  let s = v(l{$lane}_p) - v(l{$lane}_n)
  let a = s[0, n - 2]
  let b = s[1, n - 1]
  let data_flip$lane = (a lt 0) ne (b lt 0)
  let data_when$lane = early + step * a / (a - b + (a eq b))
end

* clk312 start and period
let pick = divided_up * (divided_when gt tsupply)
let clk312_start_ns = vecmin(divided_when * pick + never * (1 - pick)) * 1e9
let pick = divided_up * (divided_when gt tcompare)
let first_rise = vecmin(divided_when * pick + never * (1 - pick))
let pick = divided_up * (divided_when gt first_rise)
let clk312_period_ns = (vecmin(divided_when * pick + never * (1 - pick)) - first_rise) * 1e9

* loads: the clk1g25 rise that makes clk312 fall, for every fall after tcompare
* ser4 opens its load window only once it has seen clk312 rise on a running clk1g25, so the
* falls counted also follow a whole clk312 cycle after the supply ramp
let pick = divided_down * (divided_when gt tsupply)
let first_fall = vecmin(divided_when * pick + never * (1 - pick))
let pick = divided_up * (divided_when gt first_fall)
let first_cycle = vecmin(divided_when * pick + never * (1 - pick))
let loads = vector(16) * 0
let words = 0
let last = larger(tcompare, first_cycle)
while words < 16
  let pick = divided_down * (divided_when gt last)
  let fall = vecmin(divided_when * pick + never * (1 - pick))
  if fall ge never
    break
  end
  let pick = clock_up * (clock_when lt fall)
  let loads[words] = vecmax(clock_when * pick)
  let last = fall
  let words = words + 1
end

* pins against each load: the latest and the next change of any pin
let load_setup_ps = 1e4
let load_hold_ps = 1e4
foreach lane $lanes
  foreach bit 0 1 2 3
    let s = v(d{$lane}_{$bit}) - half
    let a = s[0, n - 2]
    let b = s[1, n - 1]
    let flip = (a lt 0) ne (b lt 0)
    let when = early + step * a / (a - b + (a eq b))
    let w = 0
    while w < words
      let pick = flip * (when lt loads[w]) * (when gt loads[w] - 4 * period)
      if vecmax(pick) gt 0
        let load_setup_ps = smaller(load_setup_ps, (loads[w] - vecmax(when * pick)) * 1e12)
      end
      let pick = flip * (when gt loads[w]) * (when lt loads[w] + 4 * period)
      if vecmax(pick) gt 0
        let load_hold_ps = smaller(load_hold_ps, (vecmin(when * pick + never * (1 - pick)) - loads[w]) * 1e12)
      end
      let w = w + 1
    end
  end
end

* path pieces for every c2e output edge after the first load
let count = 0
let select_sum = 0
let cml2cmos_sum = 0
let ser4_sum = 0
let c2e_sum = 0
let select_max = 0
let cml2cmos_max = 0
let ser4_max = 0
let c2e_max = 0
let path_min = never
let path_max = 0
foreach lane $lanes
  let last = loads[0]
  while 1
    let pick = data_flip$lane * (data_when$lane gt last)
    let edge = vecmin(data_when$lane * pick + never * (1 - pick))
    if edge ge never
      break
    end
    let last = edge
    let pick = serial_flip$lane * (serial_when$lane lt edge)
    let serial = vecmax(serial_when$lane * pick)
    let pick = clock_up * (clock_when lt serial)
    let clock = vecmax(clock_when * pick)
    let pick = input_up * (input_when lt clock)
    let input = vecmax(input_when * pick)
    let pick = chosen_up * (chosen_when lt input)
    let chosen = vecmax(chosen_when * pick)
    let count = count + 1
    let select_sum = select_sum + input - chosen
    let select_max = larger(select_max, input - chosen)
    let cml2cmos_sum = cml2cmos_sum + clock - input
    let ser4_sum = ser4_sum + serial - clock
    let c2e_sum = c2e_sum + edge - serial
    let cml2cmos_max = larger(cml2cmos_max, clock - input)
    let ser4_max = larger(ser4_max, serial - clock)
    let c2e_max = larger(c2e_max, edge - serial)
    let path_min = smaller(path_min, edge - chosen)
    let path_max = larger(path_max, edge - chosen)
  end
end

if count lt 1
  echo "no c2e output edge after the first load"
  quit 1
end
let serial_path = (ser4_sum + c2e_sum) / count

* stage-1 decisions against the loaded words
* the bit that a sampling rise takes was launched by the latest clk1g25 rise whose mean ser4 and
* c2e delay ends before it; the phase code moves that rise over the whole period
foreach mux 0 1 2 3
  let held$mux = v(xstage1.xmux{$mux}.a_slave_p) - v(xstage1.xmux{$mux}.a_slave_n)
end
let held4 = v(xstage1.xmux0.b_slave_p) - v(xstage1.xmux0.b_slave_n)
let held5 = v(xstage1.xmux1.b_slave_p) - v(xstage1.xmux1.b_slave_n)
let held6 = v(xstage1.xmux2.b_slave_p) - v(xstage1.xmux2.b_slave_n)
let held7 = v(xstage1.xmux3.b_slave_p) - v(xstage1.xmux3.b_slave_n)
let held8 = v(so_p) - v(so_n)
let errors = 0
let bits = 0
let setup_ps = 1e4
let hold_ps = 1e4
let last = loads[0] + period
let finish = loads[words - 1] + 4 * period
while last < finish
  let pick = sample_up * (sample_when gt last)
  let rise = vecmin(sample_when * pick + never * (1 - pick))
  if rise + period ge time[n - 1]
    break
  end
  let last = rise
  let pick = clock_up * (clock_when + serial_path lt rise)
  let launch = vecmax(clock_when * pick)
  let slot = floor((launch - loads[0]) / period + 0.5)
  let w = floor(slot / 4)
  let j = slot - 4 * w
  let stale = (slot lt 0) or (w ge words) or (abs(launch - loads[0] - slot * period) gt period / 8)
  let index = floor((rise + 3 * period / 4 - time[0]) / step + 0.5)
  let when = loads[smaller(larger(w, 0), words - 1)] - 50p
  let pin = floor((when - time[0]) / step + 0.5)
  foreach lane $lanes
    let held = held{$lane}[index]
    let sent = (v(d{$lane}_0)[pin] gt half) * (j eq 0) + (v(d{$lane}_1)[pin] gt half) * (j eq 1)
    let sent = sent + (v(d{$lane}_2)[pin] gt half) * (j eq 2) + (v(d{$lane}_3)[pin] gt half) * (j eq 3)
    let bits = bits + 1
    let wrong = (held gt 0) ne sent
    let errors = errors + larger(stale, wrong)
    let pick = data_flip$lane * (data_when$lane lt rise)
    if vecmax(pick) gt 0
      let setup_ps = smaller(setup_ps, (rise - vecmax(data_when$lane * pick)) * 1e12)
    end
    let pick = data_flip$lane * (data_when$lane gt rise)
    if vecmax(pick) gt 0
      let hold_ps = smaller(hold_ps, (vecmin(data_when$lane * pick + never * (1 - pick)) - rise) * 1e12)
    end
  end
end

* every lv node of the front end against both rails, which are the bodies of its devices
let settled = time ge tsettled
define peak(x) vecmax(x * settled - 10 * (1 - settled))
define dip(x) vecmin(x * settled + 10 * (1 - settled))
let high = peak(v(vdd_lv))
let low = 0
foreach lane $lanes
  foreach node $ser4_nodes
    let high = larger(high, peak(v(xser{$lane}.{$node})))
    let low = smaller(low, dip(v(xser{$lane}.{$node})))
  end
  let high = larger(high, peak(v(q$lane)))
  let low = smaller(low, dip(v(q$lane)))
  foreach node inverse true emitter_n emitter_p tail
    let high = larger(high, peak(v(xc2e{$lane}.{$node})))
    let low = smaller(low, dip(v(xc2e{$lane}.{$node})))
  end
end
foreach node $cdiv4_nodes
  let high = larger(high, peak(v(xcdiv.{$node})))
  let low = smaller(low, dip(v(xcdiv.{$node})))
end
foreach node $cml2cmos_nodes
  let high = larger(high, peak(v(xcmos.{$node})))
  let low = smaller(low, dip(v(xcmos.{$node})))
end
foreach node $select_lv_nodes
  let high = larger(high, peak(v(xphase.{$node})))
  let low = smaller(low, dip(v(xphase.{$node})))
end
let high = larger(high, peak(v(clk1g25)))
let low = smaller(low, dip(v(clk1g25)))
let high = larger(high, peak(v(clk312)))
let low = smaller(low, dip(v(clk312)))
let lv_max_v = larger(high, peak(v(vdd_lv)) - low)
let lv_over_rail_mv = (high - peak(v(vdd_lv))) * 1000
let lv_under_ground_mv = -low * 1000

* c2e cascodes and tail
let vbc_max_v = -10
let vce_max_v = 0
let tail_min_v = 10
foreach lane $lanes
  let vbc_max_v = larger(vbc_max_v, peak(v(vcas) - v(xc2e{$lane}.lower_n)))
  let vbc_max_v = larger(vbc_max_v, peak(v(vcas) - v(xc2e{$lane}.lower_p)))
  let vbc_max_v = larger(vbc_max_v, peak(v(xc2e{$lane}.upper) - v(l{$lane}_n)))
  let vbc_max_v = larger(vbc_max_v, peak(v(xc2e{$lane}.upper) - v(l{$lane}_p)))
  let vce_max_v = larger(vce_max_v, peak(v(xc2e{$lane}.lower_n) - v(xc2e{$lane}.emitter_n)))
  let vce_max_v = larger(vce_max_v, peak(v(xc2e{$lane}.lower_p) - v(xc2e{$lane}.emitter_p)))
  let vce_max_v = larger(vce_max_v, peak(v(l{$lane}_n) - v(xc2e{$lane}.lower_n)))
  let vce_max_v = larger(vce_max_v, peak(v(l{$lane}_p) - v(xc2e{$lane}.lower_p)))
  let tail_min_v = smaller(tail_min_v, dip(v(xc2e{$lane}.tail)))
end

* phase select pairs and cascodes, all four whichever code is set
foreach code 0 1 2 3
  let vce_max_v = larger(vce_max_v, peak(v(launch_p) - v(xphase.emitter$code)))
  let vce_max_v = larger(vce_max_v, peak(v(launch_n) - v(xphase.emitter$code)))
  let vce_max_v = larger(vce_max_v, peak(v(xphase.emitter$code) - v(xphase.tail$code)))
  let vbc_max_v = larger(vbc_max_v, peak(v(vcas) - v(xphase.emitter$code)))
end
foreach base q_base_p q_base_n qm_base_p qm_base_n
  let vbc_max_v = larger(vbc_max_v, peak(v(xphase.{$base}) - v(launch_p)))
  let vbc_max_v = larger(vbc_max_v, peak(v(xphase.{$base}) - v(launch_n)))
end
let chosen_tail = v(xphase.tail0) * (1 - phase0) * (1 - phase1) + v(xphase.tail1) * phase0 * (1 - phase1)
let chosen_tail = chosen_tail + v(xphase.tail2) * (1 - phase0) * phase1 + v(xphase.tail3) * phase0 * phase1
let select_tail_min_v = dip(chosen_tail)

* supply currents over three clk312 periods from the first load
let window = (time ge loads[0]) and (time lt loads[0] + 12 * period)
let i_select_ma = -mean(i(vdd_select) * window) / mean(window) * 1000
let i_select_lv_ma = -mean(i(vlv_select) * window) / mean(window) * 1000
let i_cml2cmos_ma = -mean(i(vlv_clock) * window) / mean(window) * 1000
let i_cdiv4_ma = -mean(i(vlv_divider) * window) / mean(window) * 1000
let i_ser4_ma = -mean(i(vlv_serial) * window) / mean(window) * 1000 / 9
let i_c2e_lv_ma = -mean(i(vlv_c2e) * window) / mean(window) * 1000 / 9
let i_c2e_vdd_ma = -mean(i(vdd_c2e) * window) / mean(window) * 1000 / 9

* figures
let retime_setup_ps = setup_ps
let retime_hold_ps = hold_ps
let retime_margin_ps = smaller(setup_ps, hold_ps)
let phase_code = phase0 + 2 * phase1
let select_ps = select_sum / count * 1e12
let select_max_ps = select_max * 1e12
let cml2cmos_ps = cml2cmos_sum / count * 1e12
let cml2cmos_max_ps = cml2cmos_max * 1e12
let ser4_ps = ser4_sum / count * 1e12
let ser4_max_ps = ser4_max * 1e12
let c2e_ps = c2e_sum / count * 1e12
let c2e_max_ps = c2e_max * 1e12
let path_min_ps = path_min * 1e12
let path_max_ps = path_max * 1e12
echo "bit_errors = $&errors"
echo "bits = $&bits"
echo "words = $&words"
echo "clk312_start_ns = $&clk312_start_ns"
echo "clk312_period_ns = $&clk312_period_ns"
echo "load_setup_ps = $&load_setup_ps"
echo "load_hold_ps = $&load_hold_ps"
echo "retime_setup_ps = $&retime_setup_ps"
echo "retime_hold_ps = $&retime_hold_ps"
echo "retime_margin_ps = $&retime_margin_ps"
echo "phase_code = $&phase_code"
echo "select_ps = $&select_ps"
echo "select_max_ps = $&select_max_ps"
echo "cml2cmos_ps = $&cml2cmos_ps"
echo "cml2cmos_max_ps = $&cml2cmos_max_ps"
echo "ser4_ps = $&ser4_ps"
echo "ser4_max_ps = $&ser4_max_ps"
echo "c2e_ps = $&c2e_ps"
echo "c2e_max_ps = $&c2e_max_ps"
echo "path_min_ps = $&path_min_ps"
echo "path_max_ps = $&path_max_ps"
echo "path_edges = $&count"
echo "lv_max_v = $&lv_max_v"
echo "lv_over_rail_mv = $&lv_over_rail_mv"
echo "lv_under_ground_mv = $&lv_under_ground_mv"
echo "vbc_max_v = $&vbc_max_v"
echo "vce_max_v = $&vce_max_v"
echo "tail_min_v = $&tail_min_v"
echo "select_tail_min_v = $&select_tail_min_v"
echo "i_select_ma = $&i_select_ma"
echo "i_select_lv_ma = $&i_select_lv_ma"
echo "i_cml2cmos_ma = $&i_cml2cmos_ma"
echo "i_cdiv4_ma = $&i_cdiv4_ma"
echo "i_ser4_ma = $&i_ser4_ma"
echo "i_c2e_lv_ma = $&i_c2e_lv_ma"
echo "i_c2e_vdd_ma = $&i_c2e_vdd_ma"
.endc
.end
