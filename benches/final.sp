tx_final clock buffer, duty dac and retiming into cml_driver
.param dcode=0
.param ucode={dcode + 64*(dcode < 0)}
.param d0={ucode - 2*floor(ucode/2)} d1={floor(ucode/2) - 2*floor(ucode/4)} d2={floor(ucode/4) - 2*floor(ucode/8)}
.param d3={floor(ucode/8) - 2*floor(ucode/16)} d4={floor(ucode/16) - 2*floor(ucode/32)} d5={floor(ucode/32)}
.param pattern=0

* 5 GHz sine, 50 ohm a side, 0.6 V peak differential open circuit (0.3 V peak at the pins),
* common mode vdd - 0.3 V open circuit, and a differential offset for 45/55
.param duty_in=0.45 amplitude=0.6
.param offset={amplitude*sin(3.14159265*(duty_in - 0.5))}
.param swing=0.3

* The operating point stalls on the bistable latches, so it starts from set latch states,
* a shunt on every node and a larger gmin.
.option rshunt=1e12 gmin=1e-10 itl1=500

* supplies
vdd vdd 0 {vdd}
vdd_final vdd_final 0 {vdd}
vdd_driver vdd_driver 0 {vdd}
vlv vdd_lv 0 {vdd_lv}

* bench bias, stands in for the bias cell
* 250 uA at tt, scaled with 1/R of rppd as the bias cell scales it
vsense sense 0 1
xr_sense sense 0 0 rppd w=2u l=20u
bunit vdd vgn i = -250u * 2633 * i(vsense)
xm_unit vgn vgn 0 0 sg13_lv_nmos w=5u l=0.5u
ivbe vdd vbe 250u
xq_vbe vbe vbe 0 0 npn13G2 Nx=1
vcas vcas vbe 0.45

* clock source
vclock_p clock_source_p 0 sin({vdd - 0.3 + offset/2} {amplitude/2} 5g)
vclock_n clock_source_n 0 sin({vdd - 0.3 - offset/2} {-amplitude/2} 5g)
rclock_p clock_source_p ck5in_p 50
rclock_n clock_source_n ck5in_n 50

* a and b, cml through 50 ohm: a = 1 and b = 0, or the patterns below
* the patterns change 150 ps after each 200 ps period starts, half a period from the capturing rise
va_p a_source_p 0 pwl(0 {vdd} 550p {vdd} 570p {vdd - swing*pattern} 750p {vdd - swing*pattern} 770p {vdd} 950p {vdd} 970p {vdd - swing*pattern} 1550p {vdd - swing*pattern} 1570p {vdd} 1950p {vdd} 1970p {vdd - swing*pattern} 2150p {vdd - swing*pattern} 2170p {vdd} 2750p {vdd} 2770p {vdd - swing*pattern} 3150p {vdd - swing*pattern} 3170p {vdd})
va_n a_source_n 0 pwl(0 {vdd - swing} 550p {vdd - swing} 570p {vdd - swing + swing*pattern} 750p {vdd - swing + swing*pattern} 770p {vdd - swing} 950p {vdd - swing} 970p {vdd - swing + swing*pattern} 1550p {vdd - swing + swing*pattern} 1570p {vdd - swing} 1950p {vdd - swing} 1970p {vdd - swing + swing*pattern} 2150p {vdd - swing + swing*pattern} 2170p {vdd - swing} 2750p {vdd - swing} 2770p {vdd - swing + swing*pattern} 3150p {vdd - swing + swing*pattern} 3170p {vdd - swing})
vb_p b_source_p 0 pwl(0 {vdd - swing} 350p {vdd - swing} 370p {vdd - swing + swing*pattern} 950p {vdd - swing + swing*pattern} 970p {vdd - swing} 1350p {vdd - swing} 1370p {vdd - swing + swing*pattern} 1550p {vdd - swing + swing*pattern} 1570p {vdd - swing} 1750p {vdd - swing} 1770p {vdd - swing + swing*pattern} 1950p {vdd - swing + swing*pattern} 1970p {vdd - swing} 2550p {vdd - swing} 2570p {vdd - swing + swing*pattern} 2950p {vdd - swing + swing*pattern} 2970p {vdd - swing} 3150p {vdd - swing} 3170p {vdd - swing + swing*pattern})
vb_n b_source_n 0 pwl(0 {vdd} 350p {vdd} 370p {vdd - swing*pattern} 950p {vdd - swing*pattern} 970p {vdd} 1350p {vdd} 1370p {vdd - swing*pattern} 1550p {vdd - swing*pattern} 1570p {vdd} 1750p {vdd} 1770p {vdd - swing*pattern} 1950p {vdd - swing*pattern} 1970p {vdd} 2550p {vdd} 2570p {vdd - swing*pattern} 2950p {vdd - swing*pattern} 2970p {vdd} 3150p {vdd} 3170p {vdd - swing*pattern})
ra_p a_source_p a_p 50
ra_n a_source_n a_n 50
rb_p b_source_p b_p 50
rb_n b_source_n b_n 50

* duty code
vduty0 duty0 0 {vdd_lv*d0}
vduty1 duty1 0 {vdd_lv*d1}
vduty2 duty2 0 {vdd_lv*d2}
vduty3 duty3 0 {vdd_lv*d3}
vduty4 duty4 0 {vdd_lv*d4}
vduty5 duty5 0 {vdd_lv*d5}

xfinal ck5in_p ck5in_n a_p a_n b_p b_n duty0 duty1 duty2 duty3 duty4 duty5 dmain_p dmain_n dtap_p dtap_n ck5_p ck5_n vgn vcas vdd_final vdd_lv 0 tx_final

* first divider and two strobes on ck5
cck5_p ck5_p 0 40f
cck5_n ck5_n 0 40f

* driver, tap off, into 100 ohm with 200 fF a side at the far end
xdriver dmain_p dmain_n dtap_p dtap_n 0 0 0 0 0 txp txn vgn vcas vdd_driver vdd_lv 0 cml_driver
rfar_p txp far_centre 50
rfar_n txn far_centre 50
cfar_centre far_centre 0 10p
cfar_p txp 0 200f
cfar_n txn 0 200f

* latch states for the operating point
.ic v(xfinal.a_master_p)={vdd} v(xfinal.a_master_n)={vdd - 0.23}
.ic v(xfinal.a_slave_p)={vdd} v(xfinal.a_slave_n)={vdd - 0.23}
.ic v(xfinal.a_late_p)={vdd} v(xfinal.a_late_n)={vdd - 0.23}
.ic v(xfinal.b_master_p)={vdd} v(xfinal.b_master_n)={vdd - 0.23}
.ic v(xfinal.b_slave_p)={vdd} v(xfinal.b_slave_n)={vdd - 0.23}
.ic v(xfinal.b_retimed_p)={vdd} v(xfinal.b_retimed_n)={vdd - 0.23}
.ic v(xfinal.b_late_p)={vdd} v(xfinal.b_late_n)={vdd - 0.23}
* dmain and dtap start balanced, so the driver pairs start near their switching temperature
* (the self-heating time constant of the output pair is about 7 ns, longer than the run)
.ic v(dmain_p)={vdd - swing/2} v(dmain_n)={vdd - swing/2} v(dtap_p)={vdd - swing/2} v(dtap_n)={vdd - swing/2}

.control
set noaskquit

* runs: duty codes 0, 16, -16, 31, -32, then the best code and its neighbours (100 to 102), then the data patterns (200)
* results are kept in shell variables because each run opens a new plot
set vbc = -10
set vce = -10
set lv = -10
set tail = 10
set best = 0
set residual = 1000
foreach run 0 16 -16 31 -32 100 101 102 200
  if $run lt 100
    set code = $run
  else
    let x = $best + $run - 101
    set code = "$&x"
  end
  if $run lt 200
    alterparam dcode = $code
    alterparam pattern = 0
    reset
    tran 2p 2.4n

    * even minus odd bit width at the pad over four periods
    let d = v(txp) - v(txn)
    meas tran rise1 when d=0 rise=1 td=1.2n
    meas tran rise2 when d=0 rise=2 td=1.2n
    meas tran rise3 when d=0 rise=3 td=1.2n
    meas tran rise4 when d=0 rise=4 td=1.2n
    meas tran rise5 when d=0 rise=5 td=1.2n
    meas tran fall1 when d=0 fall=1 td=1.2n
    meas tran fall2 when d=0 fall=2 td=1.2n
    meas tran fall3 when d=0 fall=3 td=1.2n
    meas tran fall4 when d=0 fall=4 td=1.2n
    meas tran fall5 when d=0 fall=5 td=1.2n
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
    echo "duty code $code even minus odd $&eo ps"
    if $run = 0
      set raw = "$&eo"
      meas tran current_final avg i(vdd_final) from=1.2n to=2.2n
      meas tran current_driver avg i(vdd_driver) from=1.2n to=2.2n
      let x = -1000*current_final
      set i_final = "$&x"
      let x = -1000*current_driver
      set i_driver = "$&x"
    end
    if $run = 16
      set plus = "$&eo"
    end
    if $run = -16
      let gain = ($plus - eo)/32
      set gain = "$&gain"
      let x = floor(-$raw/gain + 0.5)
      let x = min(x, 31)
      let x = max(x, -32)
      set best = "$&x"
    end
    if $run = 31
      set top = "$&eo"
    end
    if $run = -32
      set bottom = "$&eo"
    end
    if $run gt 99
      if abs(eo) lt $residual
        let x = abs(eo)
        set residual = "$&x"
        set chosen = $code
      end
    end
  else
    alterparam dcode = 0
    alterparam pattern = 1
    reset
    tran 2p 3.4n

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
    let latency = 0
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
        let latency = shift
      end
      let shift = shift + 1
    end

    * dtap must be dmain one unit interval late
    let n = 1
    while n lt 16
      let fewest = fewest + abs(late_bits[n] - main_bits[n - 1])
      let n = n + 1
    end
    set order = "$&fewest"
    let x = vecmax(v(dmain_p))
    set main_high = "$&x"
    let x = vecmin(v(dmain_p))
    set main_low = "$&x"
    let x = vecmax(v(xdriver.pre_mp))
    set base_high = "$&x"
    let x = vecmin(v(xdriver.pre_mp))
    set base_low = "$&x"
  end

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
  let bc = max(bc, v(ck5_p) - v(vdd))
  let ce = max(ce, v(vdd) - v(xfinal.clock_p))
  let bc = max(bc, v(ck5_n) - v(vdd))
  let ce = max(ce, v(vdd) - v(xfinal.clock_n))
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
  foreach node tail_in_p tail_in_n clock_sink_p clock_sink_n buffer_tail a_master_tail a_slave_tail a_late_tail b_master_tail b_slave_tail b_retimed_tail b_late_tail main_tail post_tail gate_duty0_p gate_duty0_n gate_duty1_p gate_duty1_n gate_duty2_p gate_duty2_n gate_duty3_p gate_duty3_n gate_duty4_p gate_duty4_n gate_duty5_p gate_duty5_n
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
end

let even_odd_raw_ps = $raw
let duty_ps_per_code = $gain
let duty_range_high_ps = $top - $raw
let duty_range_low_ps = $bottom - $raw
let duty_code = $chosen
let even_odd_ps = $residual
let order_errors = $order
let i_final_ma = $i_final
let i_driver_ma = $i_driver
let dmain_high_v = $main_high
let dmain_low_v = $main_low
let driver_base_high_v = $base_high
let driver_base_low_v = $base_low
let vbc_max_v = $vbc
let vce_max_v = $vce
let lv_max_v = $lv
let tail_min_v = $tail
print even_odd_raw_ps duty_ps_per_code duty_range_high_ps duty_range_low_ps duty_code even_odd_ps order_errors
print i_final_ma i_driver_ma dmain_high_v dmain_low_v driver_base_high_v driver_base_low_v
print vbc_max_v vce_max_v lv_max_v tail_min_v
.endc
.end
