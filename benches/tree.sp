mux tree stages 1 and 2 with both dividers, tx_final and nine c2e lanes timed from the bench's own ck1g25
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* levels
.include levels/mux2.spice
.include levels/stage1.spice
.include levels/stage2.spice

.param tstop=14.6n
.param tcheck=4n
.param ramp=0.5n

* KLU and a 4 ps largest step move no row by more than 5 mV or 2 ps against SPARSE at 2 ps, and
* a 6 ps step moves none by more than 5 mV or 2 ps against 4 ps for a third less CPU. The 2 ps
* output step keeps the grid that the margins are read on. The window from tcheck to
* tstop - 1.6 ns holds eleven ck1g25 periods, the 99 bits that a run must compare.
.options minbreak=1e-15 klu abstol=1e-11 vntol=1e-5

* supplies ramp from zero as in the lane, one source a cell group so that each current can be read
vsupply vdd 0 pwl(0 0 {ramp} {vdd})
vstage1 vdd_stage1 0 pwl(0 0 {ramp} {vdd})
vstage2 vdd_stage2 0 pwl(0 0 {ramp} {vdd})
vdividers vdd_dividers 0 pwl(0 0 {ramp} {vdd})
vlv vdd_lv 0 pwl(0 0 {ramp} {vdd_lv})
vlv_pattern lv_pattern 0 {vdd_lv}

* bias
xbias vgn vcas bias_ok vdd vdd_lv 0 bias

* 5 GHz sine with 45/55 duty from 50 ohm, as the lane gets it
.param ck_amp=0.3 ck_off=0.04693 ck_cm={vdd - 0.3}
vck5_p ck5_source_p 0 sin({ck_cm + ck_off} {ck_amp} 5g 0 0 0)
vck5_n ck5_source_n 0 sin({ck_cm - ck_off} {ck_amp} 5g 0 0 180)
rck5_p ck5_source_p ck5in_p 50
rck5_n ck5_source_n ck5in_n 50

* clock buffer and final stage at duty code 0, which leaves the clock's 45/55 uncorrected
xfinal ck5in_p ck5in_n n0_p n0_n n1_p n1_n 0 0 0 0 0 0 0
+ dmain_p dmain_n dtap_p dtap_n ck5_p ck5_n vgn vcas vdd vdd_lv 0 tx_final
* driver follower bases
xc_dmain_p dmain_p 0 cparasitic c=5f
xc_dmain_n dmain_n 0 cparasitic c=5f
xc_dtap_p dtap_p 0 cparasitic c=5f
xc_dtap_n dtap_n 0 cparasitic c=5f

* dividers
xdivider5 ck5_p ck5_n ck2g5_p ck2g5_n ck2g5m_p ck2g5m_n vgn vdd_dividers 0 div2
xdivider2g5 ck2g5_p ck2g5_n ck1g25_p ck1g25_n ck1g25m_p ck1g25m_n vgn vdd_dividers 0 div2
* a small imbalance, so that a noiseless power-up does not rest on the symmetric state
.ic v(xdivider5.m_p)=0.02 v(xdivider2g5.m_p)=0.02

* cml2cmos on the quadrature phase, loaded by cdiv4 and nine ser4 clock pins
xcmos ck1g25m_p ck1g25m_n clk1g25 vdd vdd_lv 0 cml2cmos
xc_clk1g25 clk1g25 0 cparasitic c=250f

* strobe blocks of both comparators
xstrobe0 so_p so_n ck2g5_p ck2g5_n ck5_p ck5_n strobe0_p strobe0_n vgn vcas vdd 0 strobe
xstrobe1 so_p so_n ck2g5_p ck2g5_n ck5_p ck5_n strobe1_p strobe1_n vgn vcas vdd 0 strobe
xc_strobe0_p strobe0_p 0 cparasitic c=5f
xc_strobe0_n strobe0_n 0 cparasitic c=5f
xc_strobe1_p strobe1_p 0 cparasitic c=5f
xc_strobe1_n strobe1_n 0 cparasitic c=5f

* lane data
* A PRBS9 register steps on every ck1g25 fall, so each lane changes half a period before the
* stage-1 sampling edge at every corner. Each lane is one register tap, one bit later than the last.
alaunch [%vd(ck1g25_n ck1g25_p)] [launch] clock_bridge
.model clock_bridge adc_bridge(in_low=-0.02 in_high=0.02 rise_delay=1p fall_delay=1p)
.model flop_low d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=0 rise_delay=1p fall_delay=1p)
.model flop_high d_dff(clk_delay=5p set_delay=5p reset_delay=5p ic=1 rise_delay=1p fall_delay=1p)
.model feedback_gate d_xor(rise_delay=1p fall_delay=1p)
.model pattern_bridge dac_bridge(out_low=0 out_high={vdd_lv} t_rise=40p t_fall=40p)
afeedback [register5 register9] register0 feedback_gate
aregister1 register0 launch null null register1 register1_n flop_high
aregister2 register1 launch null null register2 register2_n flop_low
aregister3 register2 launch null null register3 register3_n flop_high
aregister4 register3 launch null null register4 register4_n flop_high
aregister5 register4 launch null null register5 register5_n flop_low
aregister6 register5 launch null null register6 register6_n flop_high
aregister7 register6 launch null null register7 register7_n flop_low
aregister8 register7 launch null null register8 register8_n flop_low
aregister9 register8 launch null null register9 register9_n flop_high
apattern [register1 register2 register3 register4 register5 register6 register7 register8 register9]
+ [pattern0 pattern1 pattern2 pattern3 pattern4 pattern5 pattern6 pattern7 pattern8] pattern_bridge

* ser4 output stages and c2e, lane 8 is the strobe lane
xbuffer0 q0 pattern0 lv_pattern 0 sg13g2_buf_2
xbuffer1 q1 pattern1 lv_pattern 0 sg13g2_buf_2
xbuffer2 q2 pattern2 lv_pattern 0 sg13g2_buf_2
xbuffer3 q3 pattern3 lv_pattern 0 sg13g2_buf_2
xbuffer4 q4 pattern4 lv_pattern 0 sg13g2_buf_2
xbuffer5 q5 pattern5 lv_pattern 0 sg13g2_buf_2
xbuffer6 q6 pattern6 lv_pattern 0 sg13g2_buf_2
xbuffer7 q7 pattern7 lv_pattern 0 sg13g2_buf_2
xbuffer8 q8 pattern8 lv_pattern 0 sg13g2_buf_2
xc2e0 q0 l0_p l0_n vgn vcas vdd vdd_lv 0 c2e
xc2e1 q1 l1_p l1_n vgn vcas vdd vdd_lv 0 c2e
xc2e2 q2 l2_p l2_n vgn vcas vdd vdd_lv 0 c2e
xc2e3 q3 l3_p l3_n vgn vcas vdd vdd_lv 0 c2e
xc2e4 q4 l4_p l4_n vgn vcas vdd vdd_lv 0 c2e
xc2e5 q5 l5_p l5_n vgn vcas vdd vdd_lv 0 c2e
xc2e6 q6 l6_p l6_n vgn vcas vdd vdd_lv 0 c2e
xc2e7 q7 l7_p l7_n vgn vcas vdd vdd_lv 0 c2e
xc2e8 q8 s_p s_n vgn vcas vdd vdd_lv 0 c2e

* mux tree
xstage1 l0_p l0_n l1_p l1_n l2_p l2_n l3_p l3_n l4_p l4_n l5_p l5_n l6_p l6_n l7_p l7_n s_p s_n
+ ck1g25_p ck1g25_n m0_p m0_n m1_p m1_n m2_p m2_n m3_p m3_n so_p so_n vgn vdd_stage1 0 stage1
xstage2 m0_p m0_n m1_p m1_n m2_p m2_n m3_p m3_n ck2g5_n ck2g5_p n0_p n0_n n1_p n1_n vgn vdd_stage2 0 stage2

* route loads
xw_ck5_p ck5_p 0 cparasitic c=40f
xw_ck5_n ck5_n 0 cparasitic c=40f
xw_ck2g5_p ck2g5_p 0 cparasitic c=30f
xw_ck2g5_n ck2g5_n 0 cparasitic c=30f
xw_ck1g25_p ck1g25_p 0 cparasitic c=20f
xw_ck1g25_n ck1g25_n 0 cparasitic c=20f
xw_so_p so_p 0 cparasitic c=20f
xw_so_n so_n 0 cparasitic c=20f
xw_vgn vgn 0 cparasitic c=200f

.csparam tcheck={tcheck}
.csparam tstop={tstop}
.tran 2p {tstop} 0 6p uic

.control
set noaskquit
run
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2
let settled = time ge tcheck
define peak(x) maximum(x * settled - 10 * (1 - settled))
define dip(x) minimum(x * settled + 10 * (1 - settled))

* terminal voltages: one mux2 in each stage, the strobe pair and both dividers
let vbc_max = -10
let vce_max = -10
let lv_max = peak(v(vgn))
let tail_min = 10
set latches = ( xstage1.xmux0.xa_master xstage1.xmux0.xa_slave xstage1.xmux0.xb_master xstage1.xmux0.xb_slave xstage1.xmux0.xb_delay xstage1.xstrobe_master xstage1.xstrobe_slave xstage2.xmux0.xa_master xstage2.xmux0.xa_slave xstage2.xmux0.xb_master xstage2.xmux0.xb_slave xstage2.xmux0.xb_delay )
set latch_inputs = ( l0 xstage1.xmux0.a_master l4 xstage1.xmux0.b_master xstage1.xmux0.b_slave s xstage1.strobe_master m0 xstage2.xmux0.a_master m2 xstage2.xmux0.b_master xstage2.xmux0.b_slave )
set latch_outputs = ( xstage1.xmux0.a_master xstage1.xmux0.a_slave xstage1.xmux0.b_master xstage1.xmux0.b_slave xstage1.xmux0.b_delay xstage1.strobe_master so xstage2.xmux0.a_master xstage2.xmux0.a_slave xstage2.xmux0.b_master xstage2.xmux0.b_slave xstage2.xmux0.b_delay )
set latch_clocks = ( ck1g25 ck1g25 ck1g25 ck1g25 ck1g25 ck1g25 ck1g25 ck2g5 ck2g5 ck2g5 ck2g5 ck2g5 )
let k = 1
foreach latch $latches
  set d = $latch_inputs[$&k]
  set q = $latch_outputs[$&k]
  set ck = $latch_clocks[$&k]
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
  let vbc_max = larger(vbc_max, peak(larger(v({$ck}_p), v({$ck}_n)) - v(vdd)))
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
set divider_quadratures = ( ck2g5m ck1g25m )
let k = 1
foreach divider xdivider5 xdivider2g5
  set in = $divider_inputs[$&k]
  set out = $divider_outputs[$&k]
  set quadrature = $divider_quadratures[$&k]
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
  let vbc_max = larger(vbc_max, peak(larger(larger(v({$in}_p), v({$in}_n)), larger(m_p, m_n)) - v(vdd)))
  let vce_max = larger(vce_max, peak(larger(m_p, m_n) - smaller(master_data, master_hold)))
  let vce_max = larger(vce_max, peak(larger(master_data, master_hold) - master_tail))
  let vce_max = larger(vce_max, peak(larger(out_p, out_n) - smaller(slave_data, slave_hold)))
  let vce_max = larger(vce_max, peak(larger(slave_data, slave_hold) - slave_tail))
  let vce_max = larger(vce_max, peak(v(vdd) - smaller(ckf_p, ckf_n)))
  let vce_max = larger(vce_max, peak(v(vdd) - smaller(v({$quadrature}_p), v({$quadrature}_n))))
  let lv_max = larger(lv_max, peak(larger(master_tail, slave_tail)))
  let lv_max = larger(lv_max, peak(v(vgn) - smaller(master_tail, slave_tail)))
  let tail_min = smaller(tail_min, dip(smaller(master_tail, slave_tail)))
end
echo "vbc_max_v = $&vbc_max"
echo "vce_max_v = $&vce_max"
echo "lv_max_v = $&lv_max"
echo "tail_min_v = $&tail_min"

* uniform grid for timing, bits and currents
linearize v(l0_p) v(l0_n) v(l1_p) v(l1_n) v(l2_p) v(l2_n) v(l3_p) v(l3_n) v(l4_p) v(l4_n) v(l5_p) v(l5_n) v(l6_p) v(l6_n) v(l7_p) v(l7_n) v(s_p) v(s_n) v(m0_p) v(m0_n) v(m1_p) v(m1_n) v(m2_p) v(m2_n) v(m3_p) v(m3_n) v(n0_p) v(n0_n) v(n1_p) v(n1_n) v(so_p) v(so_n) v(ck2g5_p) v(ck2g5_n) v(ck1g25_p) v(ck1g25_n) v(xstage1.xmux0.xa_master.ckf_p) v(xstage1.xmux0.xa_master.ckf_n) v(xstage2.xmux0.xa_master.ckf_p) v(xstage2.xmux0.xa_master.ckf_n) v(xfinal.clock_p) v(xfinal.clock_n) i(vstage1) i(vstage2) i(vdividers)
let n = length(time)
let step = time[1] - time[0]
let later = time[1,n-1]
let window = (later ge tcheck) * (later le tstop - 1.6n)

let settled = time ge tcheck
let stage1_current = -mean(i(vstage1) * settled) / mean(settled) * 1000
let stage2_current = -mean(i(vstage2) * settled) / mean(settled) * 1000
let divider_current = -mean(i(vdividers) * settled) / mean(settled) * 1000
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

* sampling edges where the first latch of each stage closes, taken at its clock followers:
* ck1g25 rise for stage 1, ck2g5 fall for stage 2, ck5 rise for the final latches
let x = v(xstage1.xmux0.xa_master.ckf_n) - v(xstage1.xmux0.xa_master.ckf_p)
let samples_stage1 = ((x[1,n-1] gt 0) - (x[0,n-2] gt 0)) gt 0.5
let x = v(xstage2.xmux0.xa_master.ckf_n) - v(xstage2.xmux0.xa_master.ckf_p)
let samples_stage2 = ((x[1,n-1] gt 0) - (x[0,n-2] gt 0)) gt 0.5
let x = v(xfinal.clock_p) - v(xfinal.clock_n)
let samples_final = ((x[1,n-1] gt 0) - (x[0,n-2] gt 0)) gt 0.5
let x = v(ck2g5_p) - v(ck2g5_n)
let rises_ck2g5 = ((x[1,n-1] gt 0) - (x[0,n-2] gt 0)) gt 0.5

* margin: nearest data crossing on either side of every sampling edge
foreach stage stage1 stage2 final
  let margin = 1
  let edges = samples_{$stage} * window
  let crossings = crossings_{$stage} gt 0
  let count = 0
  let r = 0
  dowhile (r < 1) & (count < 100)
    let pending = edges * (later gt r + step / 2)
    let r = minimum(later * pending + 1 - pending)
    if r < 1
      let before = r - maximum(later * crossings * (later le r))
      let after = crossings * (later gt r)
      let after = minimum(later * after + 1 - after) - r
      let margin = smaller(margin, smaller(before, after))
      let count = count + 1
    end
  end
  if count < 10
    let margin = 0
  end
  let margin_{$stage} = margin * 1e12
end
echo "stage1_margin_ps = $&margin_stage1"
echo "stage2_margin_ps = $&margin_stage2"
echo "final_margin_ps = $&margin_final"

* bits
* The bit that stage 1 takes on a ck1g25 rise is read from its own lane at that edge. Counting
* ck5 rises from the one that launched the ck2g5 rise before it, the final latches take lanes
* 0 and 1 on the fifth (n0, n1), lanes 2 and 3 on the sixth, 4 and 5 on the seventh and 6 and 7
* on the eighth; the strobe lane is read on so at the second.
let errors = 0
let bits = 0
set check_lanes = ( s l0 l1 l2 l3 l4 l5 l6 l7 )
set check_outputs = ( so n0 n1 n0 n1 n0 n1 n0 n1 )
compose check_counts values 2 5 5 6 6 7 7 8 8
let out_so = v(so_p) - v(so_n)
let out_n0 = v(n0_p) - v(n0_n)
let out_n1 = v(n1_p) - v(n1_n)
let edges = samples_stage1 * window
let r = 0
let guard = 0
dowhile (r < 1) & (guard < 100)
  let guard = guard + 1
  let pending = edges * (later gt r + step / 2)
  let r = minimum(later * pending + 1 - pending)
  if r < 1
    let prior = rises_ck2g5 * (later le r)
    let ck2g5_edge = maximum(later * prior)
    let prior = samples_final * (later le ck2g5_edge)
    let ck5_edge = maximum(later * prior)
    let anchored = (ck2g5_edge gt 0) * (ck5_edge gt 0)
    let k = 1
    foreach lane $check_lanes
      set output = $check_outputs[$&k]
      let count = check_counts[k - 1]
      let k = k + 1
      let x = v({$lane}_p) - v({$lane}_n)
      let sent = x[floor((r - time[0]) / step + 0.5)]
      let sample_time = ck5_edge
      let c = 0
      dowhile (c < count) & (sample_time < 1)
        let pending = samples_final * (later gt sample_time + step / 2)
        let sample_time = minimum(later * pending + 1 - pending)
        let c = c + 1
      end
      if (sample_time < tstop) & (anchored > 0) & (abs(sent) > 0.1)
        let value = out_{$output}[floor((sample_time - time[0]) / step + 0.5)]
        let errors = errors + ((sent * value) le 0) + (abs(value) lt 0.1)
        let bits = bits + 1
      end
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
