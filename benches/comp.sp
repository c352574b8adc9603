comp offset, trim search, threshold steps and headroom

.csparam supply = {vdd}
.csparam supply_lv = {vdd_lv}
.csparam operating = {vdd - 25*16.5m}

vsup vdd 0 {vdd}
vsupc vdd_comp 0 {vdd}
vsuplv vdd_lv 0 {vdd_lv}
xbias vgn vcas bias_ok vdd vdd_lv 0 bias

* pads from 50 ohm at the common mode
vinp pad_p 0 dc {vdd}
vinn pad_n 0 dc {vdd}
rinp pad_p in_p 50
rinn pad_n in_n 50
* pad and esd capacitance, which also rounds the steps of the search
cpadp in_p 0 200f
cpadn in_n 0 200f

* strobe as the strobe block makes it, 100 ps high at 1.25 GHz
vsp strobe_ps 0 pulse({vdd-0.3} {vdd} 150p 25p 25p 75p 800p)
vsn strobe_ns 0 pulse({vdd} {vdd-0.3} 150p 25p 25p 75p 800p)
rsp strobe_ps strobe_p 50
rsn strobe_ns strobe_n 50

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vtrim5 trim5 0 0
vthr0 thr0 0 0
vthr1 thr1 0 0
vthr2 thr2 0 0
vthr3 thr3 0 0
vthr4 thr4 0 0
vthr5 thr5 0 0
vthr6 thr6 0 0

xdut in_p in_n strobe_p strobe_n trim0 trim1 trim2 trim3 trim4 trim5
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 out vgn vcas vdd_comp vdd_lv 0 comp
xwout out 0 cparasitic c=20f

* gear integration and a 5 ps step limit: with longer steps the search runs have
* stalled on the followers at ff_cold
.option method=gear

* starting point for the operating point of every run
.nodeset v(xdut.c1)={vdd-0.202} v(xdut.c2)={vdd-0.202} v(xdut.d1)={vdd-0.983} v(xdut.d2)={vdd-0.983}
+ v(xdut.dump)={vdd-0.278} v(xdut.e1)={vdd-0.797} v(xdut.e2)={vdd-0.797} v(xdut.fo_n)={vdd-0.915}
+ v(xdut.fo_p)={vdd-0.915} v(xdut.ht)=0.885 v(xdut.m1)={vdd-1.057} v(xdut.m2)={vdd-1.057}
+ v(xdut.md)=0.719 v(xdut.mh)={vdd-0.648} v(xdut.mo_n)={vdd-0.140} v(xdut.mo_p)={vdd-0.140}
+ v(xdut.n1)=0.608 v(xdut.n2)=0.608 v(xdut.nn)=0.583 v(xdut.np)=0.583 v(xdut.o)=0.515
+ v(xdut.ob)=1.175 v(xdut.pp)=0.515 v(xdut.se_d)={vdd-0.650} v(xdut.se_h)={vdd-0.944}
+ v(xdut.sn)={vdd-0.794} v(xdut.so_n)={vdd-0.144} v(xdut.so_p)={vdd-0.144} v(xdut.sp)={vdd-1.088}
+ v(xdut.st)=0.883 v(xdut.t1)=0.449 v(xdut.t2)=0.449 v(xdut.vbu)={vdd-0.398} v(xdut.we)=0.786
+ v(xdut.wn)={vdd-0.733} v(xdut.wp)={vdd-0.733} v(xdut.wtop)={vdd-0.335} v(xdut.x1)={vdd-0.799}
+ v(xdut.x2)={vdd-0.799}

.control
save out xdut.so_p xdut.so_n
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
let current = 0
let current_lv = 0
let steps = 0
let kind = 0
let task = 1
let trip = 0
let failures = 0
let started = 0
let last = 0
let slave = 0
let disagreements = 0
let agree = 1
let trim_set = 0
let thr_set = 0
let decisions = 0
let t_read = 350p
let t_check = 0
let code_lo = 0
let code_hi = 0
let code_best = 0
let raw_vdd = 0
let raw_op = 0
let trim_vdd = 0
let trim_op = 0
let trimmed_vdd = 0
let trimmed_op = 0
let op_with_vdd_trim = 0
let thr_plus = 0
let thr_minus = 0
let thr_top = 0
let thr_bottom = 0

* tasks: 1 raw at vdd, 2 trim code, 3 which of the two codes around zero is nearer,
* 4 the trimmed offset, 5 to 8 the same at the operating common mode, 9 the vdd trim there,
* 10 threshold code 8, 11 and 12 the ends of the threshold range
repeat 12
  let kind = 0
  let steps = 7
  let trim = 0
  let thr = 0
  let cm = supply
  if task ge 5
    let cm = operating
  end
  if (task eq 1) | (task eq 5)
    let lo = -40m
    let hi = 40m
  end
  if (task eq 2) | (task eq 6)
    let kind = 1
    let lo = -32
    let hi = 31
    let steps = 6
  end
  if (task eq 3) | (task eq 7)
    let kind = 2
    let trim = code_lo
    let steps = 1
  end
  if (task eq 4) | (task eq 8)
    let trim = code_best
    let lo = -2.4m
    let hi = 2.4m
    let steps = 5
  end
  if task ge 9
    let trim = trim_vdd
  end
  if task = 9
    let lo = -2.4m
    let hi = 2.4m
    let steps = 5
  end
  if task ge 10
    let steps = 6
  end
  if task = 10
    let thr = 8
    let lo = 30m
    let hi = 70m
  end
  if task = 11
    let thr = 63
    let lo = 300m
    let hi = 500m
  end
  if task = 12
    let thr = -64
    let lo = -500m
    let hi = -300m
  end
  let lo_start = lo
  let hi_start = hi

  * binary search on the input or on the trim code
  let step = 0
  repeat 12
  if step lt steps
    if kind = 0
      let mid = (lo + hi)/2
      let vd = mid
    end
    if kind = 1
      let mid = floor((lo + hi)/2)
      let trim = mid
      let vd = 0
    end
    if kind = 2
      let vd = -0.75m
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

  * out must show the previous decision before the next strobe
  if started
    delete all
    stop when time > $&t_check
    resume
    let last = length(v(out)) - 1
    let level = v(out)[last]
    let agree = (level gt supply_lv/2) eq decision
    if agree eq 0
      let disagreements = disagreements + 1
    end
  end

  * the dac cascodes settle slowly after a code change, so give them one more strobe
  if (trim ne trim_set) | (thr ne thr_set)
    let t_read = t_read + 800p
  end
  let trim_set = trim
  let thr_set = thr

  * the slave holds the decision 200 ps after the strobe rise
  delete all
  stop when time > $&t_read
  if started
    resume
  else
    tran 2p 200n 0 5p
    let started = 1
  end
  let last = length(v(out)) - 1
  let slave = v(xdut.so_p)[last] - v(xdut.so_n)[last]
  let decision = slave gt 0
  let decisions = decisions + 1
  let t_check = t_read + 580p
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
        let lo = mid
      else
        let hi = mid
      end
    end
    if kind = 2
      let code_best = code_lo
      if decision
        let code_best = code_hi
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
  if task = 1
    let raw_vdd = trip
  end
  if (task eq 2) | (task eq 6)
    let code_lo = lo
    let code_hi = hi
  end
  if task = 4
    let trim_vdd = code_best
    let trimmed_vdd = trip
  end
  if task = 5
    let raw_op = trip
  end
  if task = 8
    let trim_op = code_best
    let trimmed_op = trip
  end
  if task = 9
    let op_with_vdd_trim = trip
  end
  if task = 10
    let thr_plus = trip
  end
  if task = 11
    let thr_top = trip
  end
  if task = 12
    let thr_bottom = trip
  end
  let task = task + 1
end

destroy $curplot
delete all
save all

* headroom with the vdd trim: pads at vdd, at the operating common mode, then at 2.625 V and 105 C
let vce = 0
let vbc = -10
let vce_peak = 0
let vbc_peak = -10
let q = 0
let final = 0
let tail = 10
let lvmax = 0
let trim = trim_vdd
let thr = 0
let vd = 0
let cm = supply
let level = 0
let task = 0
repeat 3
  if task = 1
    let cm = operating
  end
  if task = 2
    option temp=105
    alter vsup dc = 2.625
    alter vsupc dc = 2.625
    alter @vsp[pulse] = [ 2.325 2.625 150p 25p 25p 75p 800p ]
    alter @vsn[pulse] = [ 2.625 2.325 150p 25p 25p 75p 800p ]
    let cm = 2.625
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
  let k = 0
  repeat 7
    set kk = "$&k"
    alter vthr$kk dc = 0
    let k = k + 1
  end
  alter vinp dc = cm
  alter vinn dc = cm
  tran 4p 0.8n 0 4p
  let final = length(time) - 1
  let q = v(xdut.c1) - v(xdut.e1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(in_p) - v(xdut.c1)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.c2) - v(xdut.e2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(in_n) - v(xdut.c2)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.e1) - v(xdut.t1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(vcas) - v(xdut.e1)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.e2) - v(xdut.t2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(vcas) - v(xdut.e2)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.c1) - v(xdut.m1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.vbu) - v(xdut.c1)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.c2) - v(xdut.m2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.vbu) - v(xdut.c2)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.m1) - v(xdut.n1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(vcas) - v(xdut.m1)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.m2) - v(xdut.n2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(vcas) - v(xdut.m2)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(vdd_comp) - v(xdut.m0)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.vbu) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.m0) - v(xdut.n0)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(vcas) - v(xdut.m0)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(vdd_comp) - v(xdut.d1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.c1) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(vdd_comp) - v(xdut.d2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.c2) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(vdd_comp) - v(xdut.sp)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(strobe_p) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(vdd_comp) - v(xdut.sn)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(strobe_n) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.x1) - v(xdut.md)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.d1) - v(xdut.x1)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.x2) - v(xdut.md)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.d2) - v(xdut.x2)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.mo_p) - v(xdut.x1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(strobe_n) - v(xdut.mo_p)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.mo_n) - v(xdut.x2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(strobe_n) - v(xdut.mo_n)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.dump) - v(xdut.x1)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(strobe_p) - v(xdut.dump)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.dump) - v(xdut.x2)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(strobe_p) - v(xdut.dump)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.mo_n) - v(xdut.mh)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.mo_p) - v(xdut.mo_n)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.mo_p) - v(xdut.mh)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.mo_n) - v(xdut.mo_p)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.mh) - v(xdut.ht)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.sp) - v(xdut.mh)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.dump) - v(xdut.ht)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.sn) - v(xdut.dump)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.so_n) - v(xdut.se_d)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.mo_p) - v(xdut.so_n)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.so_p) - v(xdut.se_d)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.mo_n) - v(xdut.so_p)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.so_n) - v(xdut.se_h)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.so_p) - v(xdut.so_n)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.so_p) - v(xdut.se_h)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.so_n) - v(xdut.so_p)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.se_d) - v(xdut.st)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.sp) - v(xdut.se_d)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.se_h) - v(xdut.st)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.sn) - v(xdut.se_h)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.so_p) - v(xdut.mo_p)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.mo_p) - v(xdut.so_p)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.so_n) - v(xdut.mo_n)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.mo_n) - v(xdut.so_n)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(vdd_comp) - v(xdut.fo_p)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.so_p) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(vdd_comp) - v(xdut.fo_n)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.so_n) - v(vdd_comp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.wn) - v(xdut.we)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.fo_p) - v(xdut.wn)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let q = v(xdut.wp) - v(xdut.we)
  let vce = max(vce, q[final])
  let vce_peak = max(vce_peak, vecmax(q))
  let q = v(xdut.fo_n) - v(xdut.wp)
  let vbc = max(vbc, q[final])
  let vbc_peak = max(vbc_peak, vecmax(q))
  let tail = min(tail, v(xdut.t1)[final])
  let tail = min(tail, v(xdut.t2)[final])
  let tail = min(tail, v(xdut.md)[final])
  let tail = min(tail, v(xdut.ht)[final])
  let tail = min(tail, v(xdut.st)[final])
  let tail = min(tail, v(xdut.we)[final])
  let lvmax = max(lvmax, vecmax(v(xdut.t1)))
  let lvmax = max(lvmax, vecmax(v(xdut.t2)))
  let lvmax = max(lvmax, vecmax(v(xdut.md)))
  let lvmax = max(lvmax, vecmax(v(xdut.ht)))
  let lvmax = max(lvmax, vecmax(v(xdut.st)))
  let lvmax = max(lvmax, vecmax(v(xdut.we)))
  let lvmax = max(lvmax, vecmax(v(xdut.n1)))
  let lvmax = max(lvmax, vecmax(v(xdut.n2)))
  let lvmax = max(lvmax, vecmax(v(xdut.n0)))
  let lvmax = max(lvmax, vecmax(v(vgn)))
  let lvmax = max(lvmax, vecmax(v(xdut.h0)))
  let lvmax = max(lvmax, vecmax(v(xdut.h1)))
  let lvmax = max(lvmax, vecmax(v(xdut.h2)))
  let lvmax = max(lvmax, vecmax(v(xdut.h3)))
  let lvmax = max(lvmax, vecmax(v(xdut.h4)))
  let lvmax = max(lvmax, vecmax(v(xdut.h5)))
  let lvmax = max(lvmax, vecmax(v(xdut.h6)))
  let lvmax = max(lvmax, vecmax(v(xdut.r0)))
  let lvmax = max(lvmax, vecmax(v(xdut.r1)))
  let lvmax = max(lvmax, vecmax(v(xdut.r2)))
  let lvmax = max(lvmax, vecmax(v(xdut.r3)))
  let lvmax = max(lvmax, vecmax(v(xdut.r4)))
  let lvmax = max(lvmax, vecmax(v(xdut.r5)))
  if task = 0
    let current = -mean(i(vsupc))*1e3
    let current_lv = -mean(i(vsuplv))*1e3
  end
  destroy $curplot
  let task = task + 1
end

let offset_raw_mv = max(abs(raw_vdd), abs(raw_op))*1e3
let offset_raw_vdd_mv = raw_vdd*1e3
let offset_raw_op_mv = raw_op*1e3
let offset_trimmed_vdd_mv = abs(trimmed_vdd)*1e3
let offset_trimmed_own_mv = abs(trimmed_op)*1e3
let offset_trimmed_mv = max(abs(trimmed_op), abs(op_with_vdd_trim))*1e3
let offset_shift_mv = (op_with_vdd_trim - trimmed_vdd)*1e3
let thr_step_mv = (thr_plus - op_with_vdd_trim)*1e3/8
let thr_range_mv = min(thr_top, -thr_bottom)*1e3
let thr_top_mv = thr_top*1e3
let thr_bottom_mv = thr_bottom*1e3
let tail_min_v = tail
let lv_max_v = lvmax
let vbc_max_v = vbc
let vce_max_v = vce
let vbc_peak_v = vbc_peak
let vce_peak_v = vce_peak
let i_vdd_ma = current
let i_vdd_lv_ma = current_lv
let search_failures = failures
echo "offset_raw_mv = $&offset_raw_mv"
echo "offset_raw_vdd_mv = $&offset_raw_vdd_mv"
echo "offset_raw_op_mv = $&offset_raw_op_mv"
echo "trim_vdd = $&trim_vdd"
echo "trim_op = $&trim_op"
echo "offset_trimmed_vdd_mv = $&offset_trimmed_vdd_mv"
echo "offset_trimmed_own_mv = $&offset_trimmed_own_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "offset_shift_mv = $&offset_shift_mv"
echo "thr_step_mv = $&thr_step_mv"
echo "thr_range_mv = $&thr_range_mv"
echo "thr_top_mv = $&thr_top_mv"
echo "thr_bottom_mv = $&thr_bottom_mv"
echo "tail_min_v = $&tail_min_v"
echo "lv_max_v = $&lv_max_v"
echo "vbc_max_v = $&vbc_max_v"
echo "vce_max_v = $&vce_max_v"
echo "vbc_peak_v = $&vbc_peak_v"
echo "vce_peak_v = $&vce_peak_v"
echo "i_vdd_ma = $&i_vdd_ma"
echo "i_vdd_lv_ma = $&i_vdd_lv_ma"
echo "search_failures = $&search_failures"
echo "decisions = $&decisions"
echo "out_disagreements = $&disagreements"
.endc
.end
