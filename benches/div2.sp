div2 toggle test at 7 GHz on the bias cell, loaded by the next divider and cml2cmos

.param fclk=7g
.param tstop=5n
.param tsettle=1.5n

vsupply vdd 0 {vdd}
vdut vdd_dut 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* bias
xbias vgn vcas bias_ok vdd vdd_lv 0 bias
xc_vgn vgn 0 cparasitic c=200f

* sine clock at collector levels from 50 ohm
vck_p ck_source_p 0 sin({vdd-0.15} 0.15 {fclk} 0 0 0)
vck_n ck_source_n 0 sin({vdd-0.15} 0.15 {fclk} 0 0 180)
rck_p ck_source_p ck_p 50
rck_n ck_source_n ck_n 50
xcck_p ck_p 0 cparasitic c=10f
xcck_n ck_n 0 cparasitic c=10f

xdut ck_p ck_n q_p q_n qm_p qm_n vgn vdd_dut 0 div2
xnext q_p q_n q2_p q2_n qm2_p qm2_n vgn vdd 0 div2

* stage 2, strobe and divider clock followers with their route
xcq_p q_p 0 cparasitic c=70f
xcq_n q_n 0 cparasitic c=70f
* stage 1 clock followers and route
xcq2_p q2_p 0 cparasitic c=80f
xcq2_n q2_n 0 cparasitic c=80f

* quadrature outputs into cml2cmos and its clock tree
* the divider under test carries the same load as the second one, so the row holds in either place
xcmos qm2_p qm2_n clk1g25 vdd vdd_lv 0 cml2cmos
xc_clk1g25 clk1g25 0 cparasitic c=190f
xcmos_dut qm_p qm_n clk_dut vdd vdd_lv 0 cml2cmos
xc_clk_dut clk_dut 0 cparasitic c=190f

.ic v(xdut.m_p)={vdd} v(xnext.m_p)={vdd}
.csparam fclk={fclk}
.csparam tsettle={tsettle}
.csparam vdd_lv={vdd_lv}
* largest step 2 ps, which moves no row by more than 0.2 mV against 1 ps; the 0.5 ps output step
* sets the grid that the edges are read on
.tran 0.5p {tstop} 0 2p

.control
set noaskquit
run
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2
let settled = time ge tsettle
define peak(x) maximum(x * settled - 10 * (1 - settled))
define dip(x) minimum(x * settled + 10 * (1 - settled))

* terminal voltages after start-up, both dividers
let vbc_max = -10
let vce_max = -10
let lv_max = peak(v(vgn))
let tail_min = 10
set outputs = ( q q2 )
set quadratures = ( qm qm2 )
set inputs = ( ck q )
let k = 1
foreach divider xdut xnext
  set out = $outputs[$&k]
  set in = $inputs[$&k]
  set quadrature = $quadratures[$&k]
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
  let vbc_max = larger(vbc_max, peak(out_n - m_n))
  let vbc_max = larger(vbc_max, peak(out_p - m_p))
  let vbc_max = larger(vbc_max, peak(abs(m_p - m_n)))
  let vbc_max = larger(vbc_max, peak(ckf_n - master_data))
  let vbc_max = larger(vbc_max, peak(ckf_p - master_hold))
  let vbc_max = larger(vbc_max, peak(m_p - out_n))
  let vbc_max = larger(vbc_max, peak(m_n - out_p))
  let vbc_max = larger(vbc_max, peak(abs(out_p - out_n)))
  let vbc_max = larger(vbc_max, peak(ckf_p - slave_data))
  let vbc_max = larger(vbc_max, peak(ckf_n - slave_hold))
  let vbc_max = larger(vbc_max, peak(v({$in}_p) - v(vdd)))
  let vbc_max = larger(vbc_max, peak(v({$in}_n) - v(vdd)))
  let vce_max = larger(vce_max, peak(larger(m_p, m_n) - smaller(master_data, master_hold)))
  let vce_max = larger(vce_max, peak(larger(master_data, master_hold) - master_tail))
  let vce_max = larger(vce_max, peak(larger(out_p, out_n) - smaller(slave_data, slave_hold)))
  let vce_max = larger(vce_max, peak(larger(slave_data, slave_hold) - slave_tail))
  let vce_max = larger(vce_max, peak(v(vdd) - smaller(ckf_p, ckf_n)))
  let vbc_max = larger(vbc_max, peak(larger(m_p, m_n) - v(vdd)))
  let vce_max = larger(vce_max, peak(v(vdd) - smaller(v({$quadrature}_p), v({$quadrature}_n))))
  let lv_max = larger(lv_max, peak(larger(master_tail, slave_tail)))
  let lv_max = larger(lv_max, peak(v(vgn) - smaller(master_tail, slave_tail)))
  let tail_min = smaller(tail_min, dip(smaller(master_tail, slave_tail)))
end
echo "vbc_max_v = $&vbc_max"
echo "vce_max_v = $&vce_max"
echo "lv_max_v = $&lv_max"
echo "tail_min_v = $&tail_min"

* locked division: rises evenly spaced at two and four input periods, on q and on qm
linearize v(q_p) v(q_n) v(q2_p) v(q2_n) v(qm_p) v(qm_n) v(qm2_p) v(qm2_n) v(clk1g25) i(vdut)
let n = length(time)
let later = time[1,n-1]
let window = later ge tsettle
let ok = 1
set periods = ( 2 2 4 4 )
let k = 1
foreach output q qm q2 qm2
  let period = $periods[$&k] / fclk
  let k = k + 1
  let swing = v({$output}_p) - v({$output}_n)
  let high = swing gt 0
  let rise = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window
  let count = mean(rise) * length(rise)
  let first = minimum(later * rise + 1 - rise)
  let last = maximum(later * rise)
  let spread = abs(last - first - (count - 1) * period)
  let swing_top = maximum(swing[1,n-1] * window)
  let swing_bottom = minimum(swing[1,n-1] * window)
  let first_{$output} = first
  echo "{$output}: $&count rises, spread $&spread s, swing $&swing_bottom to $&swing_top V"
  if (count < 4) | (spread > 3e-12) | (swing_top < 0.2) | (swing_bottom > -0.2)
    let ok = 0
  end
end

* quadrature: qm leads q by a quarter of q's period, and cml2cmos follows qm2
let period = 2 / fclk
let lead = first_q - first_qm
let lead_deg_q = (lead / period - floor(lead / period)) * 360
let period = 4 / fclk
let lead = first_q2 - first_qm2
let lead_deg_q2 = (lead / period - floor(lead / period)) * 360
echo "qm_lead_deg = $&lead_deg_q2"
echo "qm_lead_7ghz_deg = $&lead_deg_q"
let high = v(clk1g25) gt vdd_lv / 2
let rise = ((high[1,n-1] - high[0,n-2]) gt 0.5) * window
let clk1g25_rises = mean(rise) * length(rise)
echo "clk1g25_rises = $&clk1g25_rises"
let current = -mean(i(vdut)) * 1000

echo "div2_ok_7ghz = $&ok"
echo "div2_ma = $&current"
.endc
.end
