cml_driver swing, de-emphasis, pad capacitance and headroom into the channel
.include build/channel/channel.spice

.param seg=0.6n
.param swing=0.3

* supplies
vdd vdd 0 {vdd}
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

* codes
vtap0 tap0 0 0
vtap1 tap1 0 0
vtap2 tap2 0 0
vtap3 tap3 0 0
vidle idle 0 0

* cml sources, 50 ohm, 20 ps edges
* dc values serve the settled levels, the waveform runs main 1 tap 0, main 1 tap 1, main 0 tap 1, main 0 tap 0
vmain_p main_p 0 dc {vdd} pwl(0 {vdd} {2*seg} {vdd} {2*seg+20p} {vdd-swing})
vmain_n main_n 0 dc {vdd-swing} pwl(0 {vdd-swing} {2*seg} {vdd-swing} {2*seg+20p} {vdd})
vtap_p tapsrc_p 0 dc {vdd-swing} pwl(0 {vdd-swing} {seg} {vdd-swing} {seg+20p} {vdd} {3*seg} {vdd} {3*seg+20p} {vdd-swing})
vtap_n tapsrc_n 0 dc {vdd} pwl(0 {vdd} {seg} {vdd} {seg+20p} {vdd-swing} {3*seg} {vdd-swing} {3*seg+20p} {vdd})
rmain_p main_p dmain_p 50
rmain_n main_n dmain_n 50
rtap_p tapsrc_p dtap_p 50
rtap_n tapsrc_n dtap_n 50

xdut dmain_p dmain_n dtap_p dtap_n tap0 tap1 tap2 tap3 idle txp txn vgn vcas vdd_driver vdd_lv 0 cml_driver

* lane pair of the channel, quiet aggressors
* the links open while the pad capacitance is measured
rlink_p txp near_p 1m
rlink_n txn near_n 1m
xchannel near_a1p near_a1n near_p near_n near_a2p near_a2n far_a1p far_a1n far_p far_n far_a2p far_a2n 0 channel
raggressor_1p vdd near_a1p 50
raggressor_1n vdd near_a1n 50
raggressor_2p vdd near_a2p 50
raggressor_2n vdd near_a2n 50
xfar far_p far_n 0 rx_term
xfar_a1 far_a1p far_a1n 0 rx_term
xfar_a2 far_a2p far_a2n 0 rx_term

* pad probe, ac only
iprobe 0 txp dc 0 ac 1

.control
set noaskquit

* pad capacitance
alter rlink_p = 1e9
alter rlink_n = 1e9
ac lin 1 1e9 1e9
let pad_cap_ff = 1e15*imag(1/v(txp))/(2*pi*1e9)
print pad_cap_ff
alter rlink_p = 1m
alter rlink_n = 1m

* settled levels from operating points: four states of main and tap at every tap code (runs 0 to 63),
* then the switching waveform at the top code (64) and idle at the top code (65)
* worst device voltages over every run, kept in shell variables because each run opens a new plot
op
let lv_supply = v(vdd_lv)
set supply = "$&lv_supply"
let high_level = v(vdd)
set high = "$&high_level"
set vbc = -10
set vce = -10
set lv = -10
set tail = 10
set last = 0
set step = 0
set top = 0
set idle = 1000
foreach run 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63 64 65
  let code = floor($run/4)
  let state = $run - 4*code
  set tapcode = "$&code"
  set state = "$&state"
  if $run lt 64
    if state eq 0
      let x = $supply*(code - 2*floor(code/2))
      alter vtap0 dc = $&x
      let x = $supply*(floor(code/2) - 2*floor(code/4))
      alter vtap1 dc = $&x
      let x = $supply*(floor(code/4) - 2*floor(code/8))
      alter vtap2 dc = $&x
      let x = $supply*floor(code/8)
      alter vtap3 dc = $&x
    end
    let main_bit = state lt 2
    let tap_bit = (state eq 1) + (state eq 2)
    let x = $high - 0.3*(1 - main_bit)
    alter vmain_p dc = $&x
    let x = $high - 0.3*main_bit
    alter vmain_n dc = $&x
    let x = $high - 0.3*(1 - tap_bit)
    alter vtap_p dc = $&x
    let x = $high - 0.3*tap_bit
    alter vtap_n dc = $&x
    op
    let level = v(txp) - v(txn)
    set level$state = "$&level"
    if $state eq 3
      let deemph = 20*log10(($level0 - $level2)/($level1 - $level3))
      echo "tap code $tapcode de-emphasis $&deemph dB"
      if $tapcode eq 0
        let x = $level1 - $level3
        set swing = "$&x"
      else
        if $last lt 6
          let x = abs(deemph - $last)
          if x gt $step
            set step = "$&x"
          end
        end
      end
      set last = "$&deemph"
      if deemph gt $top
        set top = "$&deemph"
      end
    end
    if $tapcode eq 15
      if $state eq 1
        let x = (v(txp) + v(txn))/2
        set cm = "$&x"
        let x = -1000*i(vdd_driver)
        set current = "$&x"
      end
    end
  end
  if $run eq 64
    alter vmain_p dc = $high
    tran 5p 2.4n
  end
  if $run eq 65
    alter vidle dc = $supply
    tran 5p 1n
    let x = vecmax(abs(v(vdd) - v(txp)))
    let y = vecmax(abs(v(vdd) - v(txn)))
    let x = max(x, y)
    set idle = "$&x"
  end
  if $run lt 65
    foreach node sink_mp sink_mn sink_tp sink_tn pre_main pre_tap tail_main
      let x = vecmin(v(xdut.$node))
      if x lt $tail
        set tail = "$&x"
      end
    end
    if $tapcode gt 0
      let x = vecmin(v(xdut.tail_tap))
      if x lt $tail
        set tail = "$&x"
      end
    end
  end

  * npn base-collector
  let x = vecmax(v(xdut.follow_mp) - v(xdut.pre_mn))
  let y = vecmax(v(xdut.follow_mn) - v(xdut.pre_mp))
  let x = max(x, y)
  let y = vecmax(v(xdut.follow_tp) - v(xdut.pre_tn))
  let x = max(x, y)
  let y = vecmax(v(xdut.follow_tn) - v(xdut.pre_tp))
  let x = max(x, y)
  let y = vecmax(v(xdut.pre_mp) - v(txn))
  let x = max(x, y)
  let y = vecmax(v(xdut.pre_mn) - v(txp))
  let x = max(x, y)
  let y = vecmax(v(xdut.pre_tp) - v(txp))
  let x = max(x, y)
  let y = vecmax(v(xdut.pre_tn) - v(txn))
  let x = max(x, y)
  let y = vecmax(v(vcas) - v(xdut.shift_main))
  let x = max(x, y)
  let y = vecmax(v(vcas) - v(xdut.shift_tap))
  let x = max(x, y)
  if x gt $vbc
    set vbc = "$&x"
  end

  * npn collector-emitter
  let x = vecmax(v(vdd) - v(xdut.follow_mp))
  foreach node follow_mn follow_tp follow_tn
    let y = vecmax(v(vdd) - v(xdut.$node))
    let x = max(x, y)
  end
  foreach node pre_mp pre_mn
    let y = vecmax(v(xdut.$node) - v(xdut.pre_main))
    let x = max(x, y)
  end
  foreach node pre_tp pre_tn
    let y = vecmax(v(xdut.$node) - v(xdut.pre_tap))
    let x = max(x, y)
  end
  foreach node txp txn
    let y = vecmax(v($node) - v(xdut.tail_main))
    let x = max(x, y)
    let y = vecmax(v($node) - v(xdut.tail_tap))
    let x = max(x, y)
  end
  let y = vecmax(v(xdut.shift_main) - v(xdut.idle_main))
  let x = max(x, y)
  let y = vecmax(v(xdut.shift_tap) - v(xdut.idle_tap))
  let x = max(x, y)
  if x gt $vce
    set vce = "$&x"
  end

  * lv devices, sources and bulks at gnd or vdd_lv
  let x = vecmax(v(vdd_lv))
  foreach node sink_mp sink_mn sink_tp sink_tn pre_main pre_tap idle_main idle_tap tail_main tail_tap gate_on gate_idle
    let y = vecmax(v(xdut.$node))
    let x = max(x, y)
  end
  if x gt $lv
    set lv = "$&x"
  end
end

let swing_mvppd = 1000*$swing
let deemph_max_db = $top
let deemph_step_db = $step
let i_vdd_ma = $current
let pad_cm_top_v = $cm
let idle_offset_mv = 1000*$idle
let vbc_max_v = $vbc
let vce_max_v = $vce
let lv_max_v = $lv
let tail_min_v = $tail
print swing_mvppd deemph_max_db deemph_step_db i_vdd_ma pad_cm_top_v idle_offset_mv
print vbc_max_v vce_max_v lv_max_v tail_min_v
.endc
.end
