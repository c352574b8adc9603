comparator offset, trim search, aperture and headroom

.csparam supply = {vdd}
.csparam supply_lv = {vdd_lv}
.csparam operating = {vdd - 25*16.5m}
* with the top tap code the lane's pads settle 0.434 V under vdd at tt and 0.419 V at
* ss_hot, more than the 16.5 mA of the tails gives, and the detector outputs follow them
.csparam lowest = {vdd - 0.47}
* part 0 trims and measures the offset and the reach of the trim for the mismatch samples;
* part 1 trims and goes on to the aperture and the device voltages, which the corners need;
* part 2 trims and measures the offset alone, for the mismatch samples at the other corners
.param part = 0
.csparam part = {part}
.param hi = {vdd}
.param lo = {vdd - 0.3}
.param edge = 30p
* nominal trim step, which only places the windows of the searches at the ends of the trim
.param trim_step = 2.45m
.csparam trim_step = {trim_step}

vsup vdd 0 {vdd}
vsupc vdd_comp 0 {vdd}
vsuplv vdd_lv 0 {vdd_lv}
xbias vgn vcas bias_ok vdd vdd_lv 0 bias

* pads from 50 ohm, with the pad and esd capacitance; the step sources idle at zero
* until the aperture search
vinp pad_p0 0 dc {vdd}
vinn pad_n0 0 dc {vdd}
vstepp pad_p pad_p0 pulse(0 0 1 20p 20p 1 2)
vstepn pad_n pad_n0 pulse(0 0 1 20p 20p 1 2)
rinp pad_p in_p 50
rinn pad_n in_n 50
xcpadp in_p 0 cparasitic c=200f
xcpadn in_n 0 cparasitic c=200f

* ck5, ck2g5 30 ps after it as the divider makes it, and an enable every 800 ps
vc5p c5p 0 pulse({lo} {hi} 200p {edge} {edge} {100p-edge} 200p)
vc5n c5n 0 pulse({hi} {lo} 200p {edge} {edge} {100p-edge} 200p)
vc2p c2p 0 pulse({lo} {hi} 230p {edge} {edge} {200p-edge} 400p)
vc2n c2n 0 pulse({hi} {lo} 230p {edge} {edge} {200p-edge} 400p)
vsp sp 0 pulse({lo} {hi} 730p {edge} {edge} {400p-edge} 800p)
vsn sn 0 pulse({hi} {lo} 730p {edge} {edge} {400p-edge} 800p)
rc5p c5p ck5_p 50
rc5n c5n ck5_n 50
rc2p c2p ck2g5_p 50
rc2n c2n ck2g5_n 50
rsp sp s_p 50
rsn sn s_n 50
xstrobe s_p s_n ck2g5_p ck2g5_n ck5_p ck5_n strobe_p strobe_n vgn vcas vdd 0 strobe

* codes from the logic through its output resistance and the route, as the lane drives them
vtrim0 trim0_s 0 0
rtrim0 trim0_s trim0 2k
xctrim0 trim0 0 cparasitic c=10f
vtrim1 trim1_s 0 0
rtrim1 trim1_s trim1 2k
xctrim1 trim1 0 cparasitic c=10f
vtrim2 trim2_s 0 0
rtrim2 trim2_s trim2 2k
xctrim2 trim2 0 cparasitic c=10f
vtrim3 trim3_s 0 0
rtrim3 trim3_s trim3 2k
xctrim3 trim3 0 cparasitic c=10f
vtrim4 trim4_s 0 0
rtrim4 trim4_s trim4 2k
xctrim4 trim4 0 cparasitic c=10f
vtrim5 trim5_s 0 0
rtrim5 trim5_s trim5 2k
xctrim5 trim5 0 cparasitic c=10f
vthr0 thr0_s 0 0
rthr0 thr0_s thr0 2k
xcthr0 thr0 0 cparasitic c=10f
vthr1 thr1_s 0 0
rthr1 thr1_s thr1 2k
xcthr1 thr1 0 cparasitic c=10f
vthr2 thr2_s 0 0
rthr2 thr2_s thr2 2k
xcthr2 thr2 0 cparasitic c=10f
vthr3 thr3_s 0 0
rthr3 thr3_s thr3 2k
xcthr3 thr3 0 cparasitic c=10f
vthr4 thr4_s 0 0
rthr4 thr4_s thr4 2k
xcthr4 thr4 0 cparasitic c=10f
vthr5 thr5_s 0 0
rthr5 thr5_s thr5 2k
xcthr5 thr5 0 cparasitic c=10f
vthr6 thr6_s 0 0
rthr6 thr6_s thr6 2k
xcthr6 thr6 0 cparasitic c=10f

xdut in_p in_n strobe_p strobe_n trim0 trim1 trim2 trim3 trim4 trim5
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 out vgn vcas vdd_comp vdd_lv 0 comp
* logic input and route
xwout out 0 cparasitic c=20f

* trapezoidal with a 10 ps step limit: at 20 ps the trip points move by 2 mV, and gear has
* stopped at ff_cold with a time step too small in the bias and strobe followers
* gear, rshunt of 1e12 ohm on every node and a tighter reltol: without them some mismatch
* samples and ff_cold stop with a time step too small in the bias core where the transient
* resumes after a code or supply change. The largest step stays at 4 ps: at 6 ps one sample's
* shift read 1.65 mV against 1.5 mV at 4 ps, one bin of its search, and at 8 ps another sample
* stopped in the bias core at 1.35 ns.
.option method=gear rshunt=1e12 reltol=1e-4
.options minbreak=1e-15

.control
save out xdut.so_p xdut.so_n strobe_p strobe_n in_p in_n
let cm = supply
let vd = 0
let trim = 0
let thr = 0
let decision = 0
let u = 0
let k = 0
let bit = 0
let level = 0
let lo = 0
let hi = 0
let mid = 0
let lo_start = 0
let hi_start = 0
let step = 0
let steps = 0
let kind = 0
let task = 1
let trip = 0
let failures = 0
let last = 0
let slave = 0
let mismatches = 0
let agree = 1
let trim_set = 0
let thr_set = 0
let decisions = 0
let t_read = 0
let t_check = 0
let base = 0
let result = 0
let weight = 0
let trial = 0
let trim_ends = 0
let trim_vdd = 0
let trimmed_vdd = 0
let op_with_vdd_trim = 0
let trim_top = 0
let trim_bottom = 0
let strobes = 0
let expected = 0
let aperture_rise = 0
let aperture_fall = 0
let decision_delay_ps = 0

* first strobe after the strobe latches have flushed their power-up state
stop when time > 2.38n
tran 2p 200n 0 4p
let count = length(time)
let strobe = v(strobe_p) - v(strobe_n)
let above = strobe gt 0
let up = above[1,count-1] gt above[0,count-2]
let later = time[1,count-1]
let found = up*(later gt 1n)
let t_first = vecmin(later*found + 1*(1 - found))
if t_first gt 2.38n
  echo "Error: no strobe between 1 and 2.38 ns"
end
* decisions are read at least 190 ps after a strobe rise, once the slave holds; every stop
* falls 80 ps into a ck5 period, clear of the clock edges, because an input step close to an
* edge has stopped the search at ff_cold with a time step too small
let base = t_first + 190p
let base = 80p + 100p*(floor((base - 80p)/100p) + 1)
let t_read = base + 800p*(floor((2.45n - base)/800p) + 1)

* tasks: 2 the logic's trim search, 3 its check at an end of the range, 4 the trimmed offset,
* 5 the same trim at the operating common mode, 9 and 10 the offset left at the ends of the
* trim range; no row reads the threshold dac's steps, so the corners run no search on it
compose plan values 2 3 4 5 9 10
if part ge 1
  compose plan values 2 3 4 5
end
let index = 0
repeat 6
  if index lt length(plan)
  let task = plan[index]
  let kind = 0
  let steps = 7
  let trim = 0
  let thr = 0
  let cm = supply
  if task ge 5
    let cm = operating
  end
  * successive approximation on the offset-binary code, as the sequencer runs it
  if task = 2
    let kind = 1
    let result = 0
    let weight = 32
    let steps = 6
  end
  * a search that ends on code +31 or -32 is decided once more there, and an unchanged
  * decision means the offset lies beyond the trim
  if task = 3
    let kind = 2
    let trim = result - 32
    let steps = 0
    if (result eq 0) | (result eq 63)
      let steps = 1
    end
  end
  * 19.2 mV windows in 0.15 mV bins, on one grid
  if (task eq 4) | (task eq 5)
    let trim = trim_vdd
    let lo = -9.6m
    let hi = 9.6m
  end
  * 24 mV windows about the trimmed point moved by the nominal step a code, in 3 mV bins,
  * wide enough for a mismatch sample's own step
  if task = 9
    let trim = 31
    let cm = supply
    let mid = trimmed_vdd + (31 - trim_vdd)*trim_step
    let lo = mid - 12m
    let hi = mid + 12m
    let steps = 3
  end
  if task = 10
    let trim = -32
    let cm = supply
    let mid = trimmed_vdd - (32 + trim_vdd)*trim_step
    let lo = mid - 12m
    let hi = mid + 12m
    let steps = 3
  end
  let lo_start = lo
  let hi_start = hi

  * binary search on the input or on the trim code
  let step = 0
  repeat 7
  if step lt steps
    if kind = 0
      let mid = (lo + hi)/2
      let vd = mid
    end
    if kind = 1
      let trial = result + weight
      let trim = trial - 32
      let vd = 0
    end
    if kind = 2
      let vd = 0
    end

  * codes on the pins
  let u = trim
  if u < 0
    let u = u + 64
  end
  let k = 0
  repeat 6
    let bit = u - 2*floor(u/2)
    let u = floor(u/2)
    let level = bit*supply_lv
    set kk = "$&k"
    alter vtrim$kk dc = level
    let k = k + 1
  end
  let u = thr
  if u < 0
    let u = u + 128
  end
  let k = 0
  repeat 7
    let bit = u - 2*floor(u/2)
    let u = floor(u/2)
    let level = bit*supply_lv
    set kk = "$&k"
    alter vthr$kk dc = level
    let k = k + 1
  end
  let level = cm + vd/2
  alter vinp dc = level
  let level = cm - vd/2
  alter vinn dc = level

  * out must show the previous decision just before the next strobe
  if decisions gt 0
    delete all
    stop when time > $&t_check
    resume
    let last = length(v(out)) - 1
    let level = v(out)[last]
    let agree = (level gt supply_lv/2) eq decision
    if agree eq 0
      let mismatches = mismatches + 1
    end
  end

  * the dac cascodes settle slowly after a code change, so give them one more strobe
  if (trim ne trim_set) | (thr ne thr_set)
    let t_read = t_read + 800p
  end
  let trim_set = trim
  let thr_set = thr

  delete all
  stop when time > $&t_read
  resume
  let last = length(v(out)) - 1
  let slave = v(xdut.so_p)[last] - v(xdut.so_n)[last]
  let decision = slave gt 0
  let decisions = decisions + 1
  let t_check = t_read + 500p
  let t_read = t_read + 800p
    if kind = 0
      if decision
        let hi = mid
      else
        let lo = mid
      end
    end
    if kind = 1
      if decision
        let result = trial
      end
      let weight = weight/2
    end
    if kind = 2
      if decision eq (result eq 63)
        let trim_ends = trim_ends + 1
      end
    end
  end
  let step = step + 1
  end

  * a search that ends on an end of its range has not found the trip
  let trip = (lo + hi)/2
  if kind = 0
    if (lo eq lo_start) | (hi eq hi_start)
      let failures = failures + 1
    end
  end
  if task = 3
    let trim_vdd = trim
  end
  if task = 4
    let trimmed_vdd = trip
  end
  if task = 5
    let op_with_vdd_trim = trip
  end
  if task = 9
    let trim_top = trip
  end
  if task = 10
    let trim_bottom = trip
  end
  end
  let index = index + 1
end

* the last read of out, after the last decision
delete all
stop when time > $&t_check
resume
let last = length(v(out)) - 1
let level = v(out)[last]
let agree = (level gt supply_lv/2) eq decision
if agree eq 0
  let mismatches = mismatches + 1
end

* aperture delay: a 600 mVppd step at the operating common mode, moved against the strobe's
* crossing until the decision flips, rising and falling steps in turn
if part = 1
  let trim = trim_vdd
  let thr = 0
  let u = trim
  if u < 0
    let u = u + 64
  end
  let k = 0
  repeat 6
    let bit = u - 2*floor(u/2)
    let u = floor(u/2)
    let level = bit*supply_lv
    set kk = "$&k"
    alter vtrim$kk dc = level
    let k = k + 1
  end
  let u = thr
  let k = 0
  repeat 7
    let bit = u - 2*floor(u/2)
    let u = floor(u/2)
    let level = bit*supply_lv
    set kk = "$&k"
    alter vthr$kk dc = level
    let k = k + 1
  end
  alter vinp dc = operating
  alter vinn dc = operating
  let level = -0.15
  let level_n = 0.15
  alter @vstepp[pulse] = [ $&level $&level 1 20p 20p 1 2 ]
  alter @vstepn[pulse] = [ $&level_n $&level_n 1 20p 20p 1 2 ]

  * the codes and the pads move here, so one strobe passes before the first step
  let t_read = t_read + 800p
  let lag = base - t_first
  let rise_lo = -130p
  let rise_hi = 30p
  let fall_lo = -130p
  let fall_hi = 30p
  let rise_lo_at = 0
  let rise_hi_at = 0
  let fall_lo_at = 0
  let fall_hi_at = 0
  let trial = 0
  repeat 16
    let rising = (trial - 2*floor(trial/2)) eq 0
    if rising
      let mid = (rise_lo + rise_hi)/2
    else
      let mid = (fall_lo + fall_hi)/2
    end
    let t_strobe = t_read - lag
    let t_step = t_strobe + mid - 10p
    let new = -level
    let new_n = -level_n
    alter @vstepp[pulse] = [ $&level $&new $&t_step 20p 20p 1 2 ]
    alter @vstepn[pulse] = [ $&level_n $&new_n $&t_step 20p 20p 1 2 ]
    delete all
    stop when time > $&t_read
    resume
    let last = length(time) - 1
    let slave = v(xdut.so_p)[last] - v(xdut.so_n)[last]
    let took = (slave gt 0) eq (new gt 0)

    * strobe rise and pad crossing of this trial, interpolated between time points
    let count = length(time)
    let t_early = time[0,count-2]
    let t_late = time[1,count-1]
    let q = v(strobe_p) - v(strobe_n)
    let q_early = q[0,count-2]
    let q_late = q[1,count-1]
    let near = (t_late gt (t_strobe - 60p)) * (t_early lt (t_strobe + 60p))
    let hit = (q_early le 0) * (q_late gt 0) * near
    let t_hit = t_early + (t_late - t_early)*q_early/(q_early - q_late + (hit eq 0))
    let hits = mean(hit)*(count - 1)
    let t_cross = vecmax(t_hit*hit - (1 - hit))
    let q = v(in_p) - v(in_n)
    let q_early = q[0,count-2]
    let q_late = q[1,count-1]
    let near = (t_late gt (t_strobe - 150p)) * (t_early lt (t_strobe + 250p))
    let hit = ((q_early le 0) * (q_late gt 0) + (q_early ge 0) * (q_late lt 0)) * near
    let t_hit = t_early + (t_late - t_early)*q_early/(q_early - q_late + (hit eq 0))
    let hits = hits + 10*mean(hit)*(count - 1)
    let t_pads = vecmax(t_hit*hit - (1 - hit))
    * both are sums of floating-point values
    if abs(hits - 11) gt 0.5
      echo "Error: $&hits where one strobe rise and one pad crossing near $&t_strobe were expected"
    end
    let offset = t_pads - t_cross
    if rising
      if took
        let rise_lo = mid
        let rise_lo_at = offset
      else
        let rise_hi = mid
        let rise_hi_at = offset
      end
    else
      if took
        let fall_lo = mid
        let fall_lo_at = offset
      else
        let fall_hi = mid
        let fall_hi_at = offset
      end
    end
    let t_read = t_read + 800p
    let level = new
    let level_n = new_n
    let trial = trial + 1
  end
  alter @vstepp[pulse] = [ 0 0 1 20p 20p 1 2 ]
  alter @vstepn[pulse] = [ 0 0 1 20p 20p 1 2 ]

  * a search that ends on an end of its range has not found the flip
  if (rise_lo eq -130p) | (rise_hi eq 30p) | (fall_lo eq -130p) | (fall_hi eq 30p)
    let failures = failures + 1
    echo "Error: the aperture search ended at an end of its range"
  end
  let aperture_rise = (rise_lo_at + rise_hi_at)/2
  let aperture_fall = (fall_lo_at + fall_hi_at)/2
end

* strobes in the search, one every 800 ps
let count = length(time)
let strobe = v(strobe_p) - v(strobe_n)
let above = strobe gt 0
let up = above[1,count-1] gt above[0,count-2]
let later = time[1,count-1]
let strobes = mean(up*(later gt 1n))*(count-1)
let expected = floor((time[count-1] - t_first)/800p) + 1
* both are sums of floating-point values
if abs(strobes - expected) gt 0.5
  echo "Error: $&strobes strobes where $&expected were expected"
end
if failures gt 0
  echo "Error: $&failures searches ended at an end of their range"
end

* decision delay: out's mid-level crossings after the strobe rise that starts their period,
* largest of the run, near-threshold decisions of the searches included
let high = v(out) gt supply_lv/2
let flip = high[1,count-1] ne high[0,count-2]
let since = later - t_first
let delay = since - 800p*floor(since/800p)
let flip = flip*(later gt (t_first + 800p))
let flips = mean(flip)*(count-1)
if flips lt 0.5
  echo "Error: out never changed"
end
let decision_delay_ps = vecmax(delay*flip)*1e12

destroy $curplot
delete all
save all

if part = 1

* headroom with the vdd trim
* cases: 0 idle at vdd, 1 operating common mode, 2 and 3 pads 300 mV either side of it
* with the threshold dac at its end on the conducting side, 4 the lane's detector at the top
* tap code, 5 to 8 the same at 2.625 V and 105 C
let vce = 0
let vbc = -10
let vce_peak = 0
let vbc_peak = -10
let lv = 0
let q = 0
let final = 0
let tail = 10
let tail_vbc = -10
let current = 0
let current_lv = 0
let t_stop = 1.78n
let case = 0
repeat 9
  let trim = trim_vdd
  let thr = 0
  let vd = 0
  let cm = operating
  if case = 0
    let cm = supply
  end
  if (case eq 2) | (case eq 6)
    let vd = -0.6
    let thr = 63
  end
  if (case eq 3) | (case eq 7)
    let vd = 0.6
    let thr = -64
  end
  if case = 4
    let cm = lowest
  end
  if case = 5
    destroy $curplot
    let t_stop = 1.78n
    option temp=105
    alter vsup dc = 2.625
    alter vsupc dc = 2.625
    alter @vc5p[pulse] = [ 2.325 2.625 200p 30p 30p 70p 200p ]
    alter @vc5n[pulse] = [ 2.625 2.325 200p 30p 30p 70p 200p ]
    alter @vc2p[pulse] = [ 2.325 2.625 230p 30p 30p 170p 400p ]
    alter @vc2n[pulse] = [ 2.625 2.325 230p 30p 30p 170p 400p ]
    alter @vsp[pulse] = [ 2.325 2.625 730p 30p 30p 370p 800p ]
    alter @vsn[pulse] = [ 2.625 2.325 730p 30p 30p 370p 800p ]
  end
  if case = 5
    let cm = 2.625
  end
  if (case eq 6) | (case eq 7)
    let cm = 2.625 - 25*16.5m
  end
  if case = 8
    let cm = 2.625 - (supply - lowest)
  end
  let u = trim
  if u < 0
    let u = u + 64
  end
  let k = 0
  repeat 6
    let bit = u - 2*floor(u/2)
    let u = floor(u/2)
    let level = bit*supply_lv
    set kk = "$&k"
    alter vtrim$kk dc = level
    let k = k + 1
  end
  let u = thr
  if u < 0
    let u = u + 128
  end
  let k = 0
  repeat 7
    let bit = u - 2*floor(u/2)
    let u = floor(u/2)
    let level = bit*supply_lv
    set kk = "$&k"
    alter vthr$kk dc = level
    let k = k + 1
  end
  let level = cm + vd/2
  alter vinp dc = level
  let level = cm - vd/2
  alter vinn dc = level

  * each case runs on from the last one; its window holds one strobe and ends in the held state
  delete all
  stop when time > $&t_stop
  if (case eq 0) | (case eq 5)
    tran 4p 8n 0 4p
  else
    resume
  end
  let final = length(time) - 1
  let window = time ge (t_stop - 0.8n)
  let q = v(xdut.c1) - v(xdut.e1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(in_p) - v(xdut.c1)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.c2) - v(xdut.e2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(in_n) - v(xdut.c2)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.tail) - v(xdut.te)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vdd_lv) - v(xdut.tail)
  let vbc = max(vbc, q[final])
  let tail_vbc = max(tail_vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.c1) - v(xdut.m1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.vbu) - v(xdut.c1)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.c2) - v(xdut.m2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.vbu) - v(xdut.c2)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vdd_comp) - v(xdut.m0)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.vbu) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.m1) - v(xdut.n1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vcas) - v(xdut.m1)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.m2) - v(xdut.n2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vcas) - v(xdut.m2)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.m0) - v(xdut.n0)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vcas) - v(xdut.m0)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vdd_comp) - v(xdut.d1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.c1) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vdd_comp) - v(xdut.d2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.c2) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vdd_comp) - v(xdut.sp)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(strobe_p) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vdd_comp) - v(xdut.sn)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(strobe_n) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.x1) - v(xdut.md)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.d1) - v(xdut.x1)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.x2) - v(xdut.md)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.d2) - v(xdut.x2)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.mo_p) - v(xdut.x1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(strobe_n) - v(xdut.mo_p)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.mo_n) - v(xdut.x2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(strobe_n) - v(xdut.mo_n)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.dump) - v(xdut.x1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(strobe_p) - v(xdut.dump)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.dump) - v(xdut.x2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(strobe_p) - v(xdut.dump)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.mo_n) - v(xdut.mh)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.mo_p) - v(xdut.mo_n)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.mo_p) - v(xdut.mh)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.mo_n) - v(xdut.mo_p)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.mh) - v(xdut.ht)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.sp) - v(xdut.mh)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.dump) - v(xdut.ht)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.sn) - v(xdut.dump)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.so_n) - v(xdut.se_d)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.mo_p) - v(xdut.so_n)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.so_p) - v(xdut.se_d)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.mo_n) - v(xdut.so_p)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.so_n) - v(xdut.se_h)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.so_p) - v(xdut.so_n)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.so_p) - v(xdut.se_h)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.so_n) - v(xdut.so_p)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.se_d) - v(xdut.st)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.vref) - v(xdut.se_d)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.se_h) - v(xdut.st)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.snd) - v(xdut.se_h)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vdd_comp) - v(xdut.snd)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(strobe_n) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vdd_comp) - v(xdut.vref)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.scm) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.so_p) - v(xdut.mo_p)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.mo_p) - v(xdut.so_p)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.so_n) - v(xdut.mo_n)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.mo_n) - v(xdut.so_n)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vdd_comp) - v(xdut.fo_p)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.so_p) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(vdd_comp) - v(xdut.fo_n)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.so_n) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.wn) - v(xdut.we)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.fo_p) - v(xdut.wn)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.wp) - v(xdut.we)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.fo_n) - v(xdut.wp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.wtop) - v(xdut.lp)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.wp) - v(xdut.wtop)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.wtop) - v(xdut.ln)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q*window - 10*(1 - window)))
  let q = v(xdut.wn) - v(xdut.wtop)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q*window - 10*(1 - window)))
  let lv = max(lv, vecmax(v(xdut.te)*window))
  let lv = max(lv, vecmax(v(vgn)*window))
  let lv = max(lv, vecmax(v(xdut.n1)*window))
  let lv = max(lv, vecmax(v(xdut.n2)*window))
  let lv = max(lv, vecmax(v(xdut.n0)*window))
  let lv = max(lv, vecmax(v(xdut.h0)*window))
  let lv = max(lv, vecmax(v(thr0)*window))
  let lv = max(lv, vecmax(v(xdut.thb0)*window))
  let lv = max(lv, vecmax(v(xdut.h1)*window))
  let lv = max(lv, vecmax(v(thr1)*window))
  let lv = max(lv, vecmax(v(xdut.thb1)*window))
  let lv = max(lv, vecmax(v(xdut.h2)*window))
  let lv = max(lv, vecmax(v(thr2)*window))
  let lv = max(lv, vecmax(v(xdut.thb2)*window))
  let lv = max(lv, vecmax(v(xdut.h3)*window))
  let lv = max(lv, vecmax(v(thr3)*window))
  let lv = max(lv, vecmax(v(xdut.thb3)*window))
  let lv = max(lv, vecmax(v(xdut.h4)*window))
  let lv = max(lv, vecmax(v(thr4)*window))
  let lv = max(lv, vecmax(v(xdut.thb4)*window))
  let lv = max(lv, vecmax(v(xdut.h5)*window))
  let lv = max(lv, vecmax(v(thr5)*window))
  let lv = max(lv, vecmax(v(xdut.thb5)*window))
  let lv = max(lv, vecmax(v(xdut.h6)*window))
  let lv = max(lv, vecmax(v(thr6)*window))
  let lv = max(lv, vecmax(v(xdut.thb6)*window))
  let lv = max(lv, vecmax(v(xdut.r0)*window))
  let lv = max(lv, vecmax(v(trim0)*window))
  let lv = max(lv, vecmax(v(xdut.trb0)*window))
  let lv = max(lv, vecmax(v(xdut.r1)*window))
  let lv = max(lv, vecmax(v(trim1)*window))
  let lv = max(lv, vecmax(v(xdut.trb1)*window))
  let lv = max(lv, vecmax(v(xdut.r2)*window))
  let lv = max(lv, vecmax(v(trim2)*window))
  let lv = max(lv, vecmax(v(xdut.trb2)*window))
  let lv = max(lv, vecmax(v(xdut.r3)*window))
  let lv = max(lv, vecmax(v(trim3)*window))
  let lv = max(lv, vecmax(v(xdut.trb3)*window))
  let lv = max(lv, vecmax(v(xdut.r4)*window))
  let lv = max(lv, vecmax(v(trim4)*window))
  let lv = max(lv, vecmax(v(xdut.trb4)*window))
  let lv = max(lv, vecmax(v(xdut.r5)*window))
  let lv = max(lv, vecmax(v(trim5)*window))
  let lv = max(lv, vecmax(v(xdut.trb5)*window))
  let lv = max(lv, vecmax(v(xdut.md)*window))
  let lv = max(lv, vecmax(v(xdut.ht)*window))
  let lv = max(lv, vecmax(v(xdut.st)*window))
  let lv = max(lv, vecmax(v(xdut.we)*window))
  let lv = max(lv, vecmax(v(xdut.np)*window))
  let lv = max(lv, vecmax(v(xdut.nn)*window))
  let lv = max(lv, vecmax(v(xdut.pp)*window))
  let lv = max(lv, vecmax(v(xdut.o)*window))
  let lv = max(lv, vecmax(v(xdut.ob)*window))
  let lv = max(lv, vecmax(v(out)*window))
  let tail = min(tail, v(xdut.te)[final])
  let q = v(xdut.tail) - v(xdut.te)
  let tail = min(tail, q[final])
  let tail = min(tail, v(xdut.md)[final])
  let tail = min(tail, v(xdut.ht)[final])
  let tail = min(tail, v(xdut.st)[final])
  let tail = min(tail, v(xdut.we)[final])
  if case = 0
    let current = -mean(i(vsupc))*1e3
    let current_lv = -mean(i(vsuplv))*1e3
  end
  let t_stop = t_stop + 1.6n
  let case = case + 1
end
destroy $curplot
end

let offset_trimmed_vdd_mv = trimmed_vdd*1e3
let offset_trimmed_op_mv = op_with_vdd_trim*1e3
let offset_trimmed_mv = max(abs(trimmed_vdd), abs(op_with_vdd_trim))*1e3
let offset_shift_mv = (op_with_vdd_trim - trimmed_vdd)*1e3
let search_failures = failures
let output_mismatches = mismatches
echo "trim_vdd = $&trim_vdd"
echo "offset_trimmed_op_mv = $&offset_trimmed_op_mv"
echo "offset_trimmed_vdd_mv = $&offset_trimmed_vdd_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "offset_shift_mv = $&offset_shift_mv"
if part = 0
  * the offsets that codes +31 and -32 leave are the trim's reach at each end less the untrimmed
  * offset, so their sigma over their mean across the samples is the reciprocal of the coverage
  let trim_margin_top_mv = trim_top*1e3
  let trim_margin_bottom_mv = -trim_bottom*1e3
  let trim_span_mv = (trim_top - trim_bottom)*1e3
  echo "trim_margin_top_mv = $&trim_margin_top_mv"
  echo "trim_margin_bottom_mv = $&trim_margin_bottom_mv"
  echo "trim_span_mv = $&trim_span_mv"
end
if part = 1
  let tail_min_v = tail
  let lv_max_v = lv
  let vbc_max_v = vbc
  let tail_vbc_v = tail_vbc
  let vce_max_v = vce
  let vbc_peak_v = vbc_peak
  let vce_peak_v = vce_peak
  let i_vdd_ma = current
  let i_vdd_lv_ma = current_lv
  let aperture_ps = (aperture_rise + aperture_fall)*1e12/2
  let aperture_rise_ps = aperture_rise*1e12
  let aperture_fall_ps = aperture_fall*1e12
  echo "aperture_ps = $&aperture_ps"
  echo "aperture_rise_ps = $&aperture_rise_ps"
  echo "aperture_fall_ps = $&aperture_fall_ps"
  echo "tail_min_v = $&tail_min_v"
  echo "lv_max_v = $&lv_max_v"
  echo "vbc_max_v = $&vbc_max_v"
  echo "tail_vbc_v = $&tail_vbc_v"
  echo "vce_max_v = $&vce_max_v"
  echo "vbc_peak_v = $&vbc_peak_v"
  echo "vce_peak_v = $&vce_peak_v"
  echo "i_vdd_ma = $&i_vdd_ma"
  echo "i_vdd_lv_ma = $&i_vdd_lv_ma"
end
echo "decision_delay_ps = $&decision_delay_ps"
echo "search_failures = $&search_failures"
echo "decisions = $&decisions"
echo "strobes = $&strobes"
echo "output_mismatches = $&output_mismatches"
echo "trim_range_ends = $&trim_ends"
if trim_ends gt 0
  echo "Error: the trim search ended at code $&trim_vdd with the offset beyond it"
end
.endc
.end
