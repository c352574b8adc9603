mux tree stages 1 and 2 with both dividers, eight lanes and the strobe lane at 1.25 Gb/s

* levels
.include levels/mux2.spice
.include levels/stage1.spice
.include levels/stage2.spice

* data_delay is the time from the ck1g25 rise to the c2e output crossing
.param data_delay=225p
* first ck1g25 rise from the divider start-up state below, as simulated at tt
.param ck1g25_rise=864p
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
xdivider5 ck5_p ck5_n ck2g5_p ck2g5_n ck2g5m_p ck2g5m_n vgn vdd_dividers 0 div2
xdivider2g5 ck2g5_p ck2g5_n ck1g25_p ck1g25_n ck1g25m_p ck1g25m_n vgn vdd_dividers 0 div2
.ic v(xdivider5.m_p)={vdd} v(xdivider2g5.m_p)={vdd}

* strobe blocks and cml2cmos on the divided clocks
xc_ck2g5_p ck2g5_p 0 cparasitic c=20f
xc_ck2g5_n ck2g5_n 0 cparasitic c=20f
xc_ck1g25_p ck1g25_p 0 cparasitic c=20f
xc_ck1g25_n ck1g25_n 0 cparasitic c=20f

* lanes with 40 ps ramps, timed from ck1g25 like the c2e outputs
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
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2
let settled = time ge tcheck
define peak(x) maximum(x * settled - 10 * (1 - settled))
define dip(x) minimum(x * settled + 10 * (1 - settled))

* terminal voltages: one mux2 in each stage, the strobe pair, the loads and both dividers
let vbc_max = -10
let vce_max = -10
let lv_max = peak(v(vgn))
let tail_min = 10
set latches = ( xstage1.xmux0.xa_master xstage1.xmux0.xa_slave xstage1.xmux0.xb_master xstage1.xmux0.xb_slave xstage1.xmux0.xb_delay xstage1.xstrobe_master xstage1.xstrobe_slave xstage2.xmux0.xa_master xstage2.xmux0.xa_slave xstage2.xmux0.xb_master xstage2.xmux0.xb_slave xstage2.xmux0.xb_delay xload0 xload_strobe )
set latch_inputs = ( l0 xstage1.xmux0.a_master l4 xstage1.xmux0.b_master xstage1.xmux0.b_slave s xstage1.strobe_master m0 xstage2.xmux0.a_master m2 xstage2.xmux0.b_master xstage2.xmux0.b_slave n0 so )
set latch_outputs = ( xstage1.xmux0.a_master xstage1.xmux0.a_slave xstage1.xmux0.b_master xstage1.xmux0.b_slave xstage1.xmux0.b_delay xstage1.strobe_master so xstage2.xmux0.a_master xstage2.xmux0.a_slave xstage2.xmux0.b_master xstage2.xmux0.b_slave xstage2.xmux0.b_delay load0 load_strobe )
let k = 1
foreach latch $latches
  set d = $latch_inputs[$&k]
  set q = $latch_outputs[$&k]
  let k = k + 1
  let d_p = v({$d}_p)
  let d_n = v({$d}_n)
  let q_p = v({$q}_p)
  let q_n = v({$q}_n)
  let ckf_p = v({$latch}.ckf_p)
  let ckf_n = v({$latch}.ckf_n)
  let data = v({$latch}.data)
  let hold = v({$latch}.hold)
  let tail = v({$latch}.tail)
  let vbc_max = larger(vbc_max, peak(larger(d_p - q_n, d_n - q_p)))
  let vbc_max = larger(vbc_max, peak(abs(q_p - q_n)))
  let vbc_max = larger(vbc_max, peak(larger(ckf_p - data, ckf_n - hold)))
  let vce_max = larger(vce_max, peak(larger(q_p, q_n) - smaller(data, hold)))
  let vce_max = larger(vce_max, peak(larger(data, hold) - tail))
  let vce_max = larger(vce_max, peak(v(vdd) - smaller(ckf_p, ckf_n)))
  let lv_max = larger(lv_max, peak(larger(tail, v(vgn) - tail)))
  let tail_min = smaller(tail_min, dip(tail))
end

set muxes = ( xstage1.xmux0 xstage2.xmux0 )
set mux_outputs = ( m0 n0 )
let k = 1
foreach mux $muxes
  set y = $mux_outputs[$&k]
  let k = k + 1
  let a_p = v({$mux}.a_slave_p)
  let a_n = v({$mux}.a_slave_n)
  let b_p = v({$mux}.b_delay_p)
  let b_n = v({$mux}.b_delay_n)
  let y_p = v({$y}_p)
  let y_n = v({$y}_n)
  let sf_p = v({$mux}.xselect.sf_p)
  let sf_n = v({$mux}.xselect.sf_n)
  let upper_a = v({$mux}.xselect.upper_a)
  let upper_b = v({$mux}.xselect.upper_b)
  let tail = v({$mux}.xselect.tail)
  let vbc_max = larger(vbc_max, peak(larger(a_p - y_n, a_n - y_p)))
  let vbc_max = larger(vbc_max, peak(larger(b_p - y_n, b_n - y_p)))
  let vbc_max = larger(vbc_max, peak(larger(sf_p - upper_a, sf_n - upper_b)))
  let vce_max = larger(vce_max, peak(larger(y_p, y_n) - smaller(upper_a, upper_b)))
  let vce_max = larger(vce_max, peak(larger(upper_a, upper_b) - tail))
  let vce_max = larger(vce_max, peak(v(vdd) - smaller(sf_p, sf_n)))
  let lv_max = larger(lv_max, peak(larger(tail, v(vgn) - tail)))
  let tail_min = smaller(tail_min, dip(tail))
end

set divider_inputs = ( ck5 ck2g5 )
set divider_outputs = ( ck2g5 ck1g25 )
let k = 1
foreach divider xdivider5 xdivider2g5
  set in = $divider_inputs[$&k]
  set out = $divider_outputs[$&k]
  let k = k + 1
  let m_p = v({$divider}.m_p)
  let m_n = v({$divider}.m_n)
  let out_p = v({$out}_p)
  let out_n = v({$out}_n)
  let ckf_p = v({$divider}.ckf_p)
  let ckf_n = v({$divider}.ckf_n)
  let master_data = v({$divider}.master_data)
  let master_hold = v({$divider}.master_hold)
  let master_tail = v({$divider}.master_tail)
  let slave_data = v({$divider}.slave_data)
  let slave_hold = v({$divider}.slave_hold)
  let slave_tail = v({$divider}.slave_tail)
  let vbc_max = larger(vbc_max, peak(larger(out_n - m_n, out_p - m_p)))
  let vbc_max = larger(vbc_max, peak(larger(m_p - out_n, m_n - out_p)))
  let vbc_max = larger(vbc_max, peak(larger(abs(m_p - m_n), abs(out_p - out_n))))
  let vbc_max = larger(vbc_max, peak(larger(ckf_n - master_data, ckf_p - master_hold)))
  let vbc_max = larger(vbc_max, peak(larger(ckf_p - slave_data, ckf_n - slave_hold)))
  let vce_max = larger(vce_max, peak(larger(m_p, m_n) - smaller(master_data, master_hold)))
  let vce_max = larger(vce_max, peak(larger(master_data, master_hold) - master_tail))
  let vce_max = larger(vce_max, peak(larger(out_p, out_n) - smaller(slave_data, slave_hold)))
  let vce_max = larger(vce_max, peak(larger(slave_data, slave_hold) - slave_tail))
  let vce_max = larger(vce_max, peak(v(vdd) - smaller(ckf_p, ckf_n)))
  let lv_max = larger(lv_max, peak(larger(master_tail, slave_tail)))
  let lv_max = larger(lv_max, peak(v(vgn) - smaller(master_tail, slave_tail)))
  let tail_min = smaller(tail_min, dip(smaller(master_tail, slave_tail)))
end
echo "vbc_max_v = $&vbc_max"
echo "vce_max_v = $&vce_max"
echo "lv_max_v = $&lv_max"
echo "tail_min_v = $&tail_min"

* uniform grid for timing, bits and currents
linearize v(l0_p) v(l0_n) v(l1_p) v(l1_n) v(l2_p) v(l2_n) v(l3_p) v(l3_n) v(l4_p) v(l4_n) v(l5_p) v(l5_n) v(l6_p) v(l6_n) v(l7_p) v(l7_n) v(s_p) v(s_n) v(m0_p) v(m0_n) v(m1_p) v(m1_n) v(m2_p) v(m2_n) v(m3_p) v(m3_n) v(n0_p) v(n0_n) v(n1_p) v(n1_n) v(so_p) v(so_n) v(ck5_p) v(ck5_n) v(ck2g5_p) v(ck2g5_n) v(ck1g25_p) v(ck1g25_n) i(vstage1) i(vstage2) i(vdividers)
let n = length(time)
let step = time[1] - time[0]
let later = time[1,n-1]
let window = (later ge tcheck) * (later le tstop - 1.6n)

let stage1_current = -mean(i(vstage1)) * 1000
let stage2_current = -mean(i(vstage2)) * 1000
let divider_current = -mean(i(vdividers)) * 1000
let tree_current = stage1_current + stage2_current + divider_current

* data crossings at each stage's inputs
let crossings_stage1 = 0 * later
foreach lane l0 l1 l2 l3 l4 l5 l6 l7 s
  let x = v({$lane}_p) - v({$lane}_n)
  let crossings_stage1 = crossings_stage1 + abs((x[1,n-1] gt 0) - (x[0,n-2] gt 0))
end
let crossings_stage2 = 0 * later
foreach lane m0 m1 m2 m3
  let x = v({$lane}_p) - v({$lane}_n)
  let crossings_stage2 = crossings_stage2 + abs((x[1,n-1] gt 0) - (x[0,n-2] gt 0))
end
let crossings_final = 0 * later
foreach lane n0 n1
  let x = v({$lane}_p) - v({$lane}_n)
  let crossings_final = crossings_final + abs((x[1,n-1] gt 0) - (x[0,n-2] gt 0))
end

* sampling edges: ck1g25 rise, ck2g5 fall, ck5 rise
let x = v(ck1g25_p) - v(ck1g25_n)
let samples_stage1 = ((x[1,n-1] gt 0) - (x[0,n-2] gt 0)) gt 0.5
let x = v(ck2g5_n) - v(ck2g5_p)
let samples_stage2 = ((x[1,n-1] gt 0) - (x[0,n-2] gt 0)) gt 0.5
let x = v(ck5_p) - v(ck5_n)
let samples_final = ((x[1,n-1] gt 0) - (x[0,n-2] gt 0)) gt 0.5

* margin: nearest data crossing on either side of every sampling edge
foreach stage stage1 stage2 final
  let margin = 1
  let lag = 1
  let edges = samples_{$stage} * window
  let crossings = crossings_{$stage} gt 0
  let r = 0
  dowhile r < 1
    let pending = edges * (later gt r + step / 2)
    let r = minimum(later * pending + 1 - pending)
    if r < 1
      let before = r - maximum(later * crossings * (later le r))
      let after = crossings * (later gt r)
      let after = minimum(later * after + 1 - after) - r
      let margin = smaller(margin, smaller(before, after))
      let lag = smaller(lag, after)
    end
  end
  let margin_{$stage} = margin * 1e12
  let lag_{$stage} = lag * 1e12
end
echo "stage1_margin_ps = $&margin_stage1"
echo "stage2_margin_ps = $&margin_stage2"
echo "final_margin_ps = $&margin_final"
echo "data_delay_ps = $&lag_stage1"

* bits: a lane taken on a ck1g25 rise is read mid-bit, the strobe lane on so 400 ps later,
* lane p on n0 (even p) or n1 (odd p) 900 ps + 200 ps floor(p/2) later
compose pattern_l0 values 1 0 1 0
compose pattern_l1 values 1 0 1 1 0
compose pattern_l2 values 1 0 0 1 1 0
compose pattern_l3 values 1 1 1 0 0 1 0
compose pattern_l4 values 1 0 0 1 0 1 1 1
compose pattern_l5 values 1 0 0 0
compose pattern_l6 values 1 1 1 0 0
compose pattern_l7 values 1 1 1 0 1 0
compose pattern_s values 1 0 0 0 0 0 0
let out_n0 = v(n0_p) - v(n0_n)
let out_n1 = v(n1_p) - v(n1_n)
let out_so = v(so_p) - v(so_n)
let errors = 0
let bits = 0
set check_lanes = ( s l0 l1 l2 l3 l4 l5 l6 l7 )
set check_outputs = ( so n0 n1 n0 n1 n0 n1 n0 n1 )
let edges = samples_stage1 * window
let r = 0
dowhile r < 1
  let pending = edges * (later gt r + step / 2)
  let r = minimum(later * pending + 1 - pending)
  if r < 1
    let j = floor((r - data_start) / 800p)
    let k = 1
    foreach lane $check_lanes
      set output = $check_outputs[$&k]
      let delay = 400p * (k eq 1) + (900p + 200p * floor((k - 2) / 2)) * (k gt 1)
      let k = k + 1
      let value = out_{$output}[floor((r + delay - time[0]) / step + 0.5)]
      let length = length(pattern_{$lane})
      let bit = pattern_{$lane}[j - length * floor(j / length)]
      let errors = errors + (((2 * bit - 1) * value) lt 0.1)
      let bits = bits + 1
    end
  end
end

* a bit not compared counts as an error
let required = 9 * floor((tstop - 1.6n - tcheck) / 800p)
let errors = errors + larger(required - bits, 0)
echo "bits = $&bits"
echo "errors = $&errors"
echo "i_vdd_ma = $&tree_current"
echo "i_stage1_ma = $&stage1_current"
echo "i_stage2_ma = $&stage2_current"
echo "i_dividers_ma = $&divider_current"
.endc
.end
