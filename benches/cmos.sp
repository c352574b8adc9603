cmos front end from the 1.25 GHz cml clock to nine c2e outputs
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies, one source a cell group so that each current can be read
vvdd vdd 0 {vdd}
vvdd_clock vdd_clock 0 {vdd}
vlv_clock lv_clock 0 {vdd_lv}
vlv_divider lv_divider 0 {vdd_lv}
vlv_serial lv_serial 0 {vdd_lv}
vlv_c2e lv_c2e 0 {vdd_lv}
vlv_pattern lv_pattern 0 {vdd_lv}
vvdd_latch vdd_latch 0 {vdd}

* bench bias replicas, ideal sources standing in for the bias cell
ibias 0 vgn 250u
xbias_tail vgn vgn 0 0 sg13_lv_nmos w=5u l=0.5u
icascode 0 cascode_diode 500u
xbias_cascode cascode_diode cascode_diode 0 0 npn13G2 Nx=1
vshift vcas cascode_diode 0.45

* 1.25 GHz cml clock at collector levels, 50 ohm and 40 ps edges
vclock_p clock_source_p 0 pulse({vdd} {vdd-0.3} 0.4n 40p 40p 360p 800p)
vclock_n clock_source_n 0 pulse({vdd-0.3} {vdd} 0.4n 40p 40p 360p 800p)
rclock_p clock_source_p ck1g25_p 50
rclock_n clock_source_n ck1g25_n 50

xclock ck1g25_p ck1g25_n clk1g25 vdd_clock lv_clock 0 cml2cmos
xdivider clk1g25 clk312 lv_divider 0 cdiv4
* both dynamic nodes of the divider, so that the clk312 phase matches the pattern timing
.ic v(xdivider.state0)=0 v(xdivider.inverse1)={vdd_lv}

* serialisers, converters and one ecl latch input pair each
xser0 data0_0 data0_1 data0_2 data0_3 clk1g25 clk312 q0 lv_serial 0 ser4
xc2e0 q0 dp0 dn0 vgn vcas vdd lv_c2e 0 c2e
xlatch0a vdd_latch dp0 latch0 0 npn13G2 Nx=1
xlatch0b vdd_latch dn0 latch0 0 npn13G2 Nx=1
ilatch0 latch0 0 1m
xser1 data1_0 data1_1 data1_2 data1_3 clk1g25 clk312 q1 lv_serial 0 ser4
xc2e1 q1 dp1 dn1 vgn vcas vdd lv_c2e 0 c2e
xlatch1a vdd_latch dp1 latch1 0 npn13G2 Nx=1
xlatch1b vdd_latch dn1 latch1 0 npn13G2 Nx=1
ilatch1 latch1 0 1m
xser2 data2_0 data2_1 data2_2 data2_3 clk1g25 clk312 q2 lv_serial 0 ser4
xc2e2 q2 dp2 dn2 vgn vcas vdd lv_c2e 0 c2e
xlatch2a vdd_latch dp2 latch2 0 npn13G2 Nx=1
xlatch2b vdd_latch dn2 latch2 0 npn13G2 Nx=1
ilatch2 latch2 0 1m
xser3 data3_0 data3_1 data3_2 data3_3 clk1g25 clk312 q3 lv_serial 0 ser4
xc2e3 q3 dp3 dn3 vgn vcas vdd lv_c2e 0 c2e
xlatch3a vdd_latch dp3 latch3 0 npn13G2 Nx=1
xlatch3b vdd_latch dn3 latch3 0 npn13G2 Nx=1
ilatch3 latch3 0 1m
xser4 data4_0 data4_1 data4_2 data4_3 clk1g25 clk312 q4 lv_serial 0 ser4
xc2e4 q4 dp4 dn4 vgn vcas vdd lv_c2e 0 c2e
xlatch4a vdd_latch dp4 latch4 0 npn13G2 Nx=1
xlatch4b vdd_latch dn4 latch4 0 npn13G2 Nx=1
ilatch4 latch4 0 1m
xser5 data5_0 data5_1 data5_2 data5_3 clk1g25 clk312 q5 lv_serial 0 ser4
xc2e5 q5 dp5 dn5 vgn vcas vdd lv_c2e 0 c2e
xlatch5a vdd_latch dp5 latch5 0 npn13G2 Nx=1
xlatch5b vdd_latch dn5 latch5 0 npn13G2 Nx=1
ilatch5 latch5 0 1m
xser6 data6_0 data6_1 data6_2 data6_3 clk1g25 clk312 q6 lv_serial 0 ser4
xc2e6 q6 dp6 dn6 vgn vcas vdd lv_c2e 0 c2e
xlatch6a vdd_latch dp6 latch6 0 npn13G2 Nx=1
xlatch6b vdd_latch dn6 latch6 0 npn13G2 Nx=1
ilatch6 latch6 0 1m
xser7 data7_0 data7_1 data7_2 data7_3 clk1g25 clk312 q7 lv_serial 0 ser4
xc2e7 q7 dp7 dn7 vgn vcas vdd lv_c2e 0 c2e
xlatch7a vdd_latch dp7 latch7 0 npn13G2 Nx=1
xlatch7b vdd_latch dn7 latch7 0 npn13G2 Nx=1
ilatch7 latch7 0 1m
xser8 data8_0 data8_1 data8_2 data8_3 clk1g25 clk312 q8 lv_serial 0 ser4
xc2e8 q8 dp8 dn8 vgn vcas vdd lv_c2e 0 c2e
xlatch8a vdd_latch dp8 latch8 0 npn13G2 Nx=1
xlatch8b vdd_latch dn8 latch8 0 npn13G2 Nx=1
ilatch8 latch8 0 1m

* words 4f143040 70be5734 637b5b24 7f54cee9 278a1820 385f2b9a, lane 8 nibbles 2 9 d a d b
* each word changes shortly after a clk312 rise and drives its pins through kit buffers
vpattern0_0 pattern0_0 0 pwl(0 0 8.125n 0 8.175n {vdd_lv} 11.325n {vdd_lv} 11.375n 0)
xpattern0_0 data0_0 pattern0_0 lv_pattern 0 sg13g2_buf_2
vpattern0_1 pattern0_1 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 8.125n {vdd_lv} 8.175n 0 14.525n 0 14.575n {vdd_lv})
xpattern0_1 data0_1 pattern0_1 lv_pattern 0 sg13g2_buf_2
vpattern0_2 pattern0_2 0 pwl(0 0 4.925n 0 4.975n {vdd_lv} 8.125n {vdd_lv} 8.175n 0 14.525n 0 14.575n {vdd_lv})
xpattern0_2 data0_2 pattern0_2 lv_pattern 0 sg13g2_buf_2
vpattern0_3 pattern0_3 0 pwl(0 {vdd_lv} 1.725n {vdd_lv} 1.775n 0 4.925n 0 4.975n {vdd_lv} 14.525n {vdd_lv} 14.575n 0)
xpattern0_3 data0_3 pattern0_3 lv_pattern 0 sg13g2_buf_2
vpattern1_0 pattern1_0 0 pwl(0 0 14.525n 0 14.575n {vdd_lv})
xpattern1_0 data1_0 pattern1_0 lv_pattern 0 sg13g2_buf_2
vpattern1_1 pattern1_1 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 11.325n {vdd_lv} 11.375n 0 14.525n 0 14.575n {vdd_lv})
xpattern1_1 data1_1 pattern1_1 lv_pattern 0 sg13g2_buf_2
vpattern1_2 pattern1_2 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 8.125n {vdd_lv} 8.175n 0 11.325n 0 11.375n {vdd_lv})
xpattern1_2 data1_2 pattern1_2 lv_pattern 0 sg13g2_buf_2
vpattern1_3 pattern1_3 0 pwl(0 {vdd_lv} 1.725n {vdd_lv} 1.775n 0 4.925n 0 4.975n {vdd_lv} 14.525n {vdd_lv} 14.575n 0)
xpattern1_3 data1_3 pattern1_3 lv_pattern 0 sg13g2_buf_2
vpattern2_0 pattern2_0 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 8.125n {vdd_lv} 8.175n 0)
xpattern2_0 data2_0 pattern2_0 lv_pattern 0 sg13g2_buf_2
vpattern2_1 pattern2_1 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 4.925n {vdd_lv} 4.975n 0 8.125n 0 8.175n {vdd_lv} 11.325n {vdd_lv} 11.375n 0)
xpattern2_1 data2_1 pattern2_1 lv_pattern 0 sg13g2_buf_2
vpattern2_2 pattern2_2 0 pwl(0 {vdd_lv} 4.925n {vdd_lv} 4.975n 0 8.125n 0 8.175n {vdd_lv} 11.325n {vdd_lv} 11.375n 0 14.525n 0 14.575n {vdd_lv})
xpattern2_2 data2_2 pattern2_2 lv_pattern 0 sg13g2_buf_2
vpattern2_3 pattern2_3 0 pwl(0 {vdd_lv} 1.725n {vdd_lv} 1.775n 0 8.125n 0 8.175n {vdd_lv} 14.525n {vdd_lv} 14.575n 0)
xpattern2_3 data2_3 pattern2_3 lv_pattern 0 sg13g2_buf_2
vpattern3_0 pattern3_0 0 pwl(0 0 8.125n 0 8.175n {vdd_lv} 11.325n {vdd_lv} 11.375n 0 14.525n 0 14.575n {vdd_lv})
xpattern3_0 data3_0 pattern3_0 lv_pattern 0 sg13g2_buf_2
vpattern3_1 pattern3_1 0 pwl(0 0 4.925n 0 4.975n {vdd_lv})
xpattern3_1 data3_1 pattern3_1 lv_pattern 0 sg13g2_buf_2
vpattern3_2 pattern3_2 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 8.125n {vdd_lv} 8.175n 0 11.325n 0 11.375n {vdd_lv})
xpattern3_2 data3_2 pattern3_2 lv_pattern 0 sg13g2_buf_2
vpattern3_3 pattern3_3 0 pwl(0 {vdd_lv} 1.725n {vdd_lv} 1.775n 0 8.125n 0 8.175n {vdd_lv} 11.325n {vdd_lv} 11.375n 0 14.525n 0 14.575n {vdd_lv})
xpattern3_3 data3_3 pattern3_3 lv_pattern 0 sg13g2_buf_2
vpattern4_0 pattern4_0 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 4.925n {vdd_lv} 4.975n 0 14.525n 0 14.575n {vdd_lv})
xpattern4_0 data4_0 pattern4_0 lv_pattern 0 sg13g2_buf_2
vpattern4_1 pattern4_1 0 pwl(0 {vdd_lv} 8.125n {vdd_lv} 8.175n 0 11.325n 0 11.375n {vdd_lv} 14.525n {vdd_lv} 14.575n 0)
xpattern4_1 data4_1 pattern4_1 lv_pattern 0 sg13g2_buf_2
vpattern4_2 pattern4_2 0 pwl(0 {vdd_lv} 11.325n {vdd_lv} 11.375n 0 14.525n 0 14.575n {vdd_lv})
xpattern4_2 data4_2 pattern4_2 lv_pattern 0 sg13g2_buf_2
vpattern4_3 pattern4_3 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 4.925n {vdd_lv} 4.975n 0 8.125n 0 8.175n {vdd_lv} 11.325n {vdd_lv} 11.375n 0 14.525n 0 14.575n {vdd_lv})
xpattern4_3 data4_3 pattern4_3 lv_pattern 0 sg13g2_buf_2
vpattern5_0 pattern5_0 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 14.525n {vdd_lv} 14.575n 0)
xpattern5_0 data5_0 pattern5_0 lv_pattern 0 sg13g2_buf_2
vpattern5_1 pattern5_1 0 pwl(0 {vdd_lv} 1.725n {vdd_lv} 1.775n 0 14.525n 0 14.575n {vdd_lv})
xpattern5_1 data5_1 pattern5_1 lv_pattern 0 sg13g2_buf_2
vpattern5_2 pattern5_2 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 8.125n {vdd_lv} 8.175n 0)
xpattern5_2 data5_2 pattern5_2 lv_pattern 0 sg13g2_buf_2
vpattern5_3 pattern5_3 0 pwl(0 0 1.725n 0 1.775n {vdd_lv})
xpattern5_3 data5_3 pattern5_3 lv_pattern 0 sg13g2_buf_2
vpattern6_0 pattern6_0 0 pwl(0 {vdd_lv} 1.725n {vdd_lv} 1.775n 0 8.125n 0 8.175n {vdd_lv} 11.325n {vdd_lv} 11.375n 0)
xpattern6_0 data6_0 pattern6_0 lv_pattern 0 sg13g2_buf_2
vpattern6_1 pattern6_1 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 11.325n {vdd_lv} 11.375n 0)
xpattern6_1 data6_1 pattern6_1 lv_pattern 0 sg13g2_buf_2
vpattern6_2 pattern6_2 0 pwl(0 0 4.925n 0 4.975n {vdd_lv} 11.325n {vdd_lv} 11.375n 0 14.525n 0 14.575n {vdd_lv})
xpattern6_2 data6_2 pattern6_2 lv_pattern 0 sg13g2_buf_2
vpattern6_3 pattern6_3 0 pwl(0 {vdd_lv} 11.325n {vdd_lv} 11.375n 0)
xpattern6_3 data6_3 pattern6_3 lv_pattern 0 sg13g2_buf_2
vpattern7_0 pattern7_0 0 pwl(0 0 8.125n 0 8.175n {vdd_lv} 11.325n {vdd_lv} 11.375n 0 14.525n 0 14.575n {vdd_lv})
xpattern7_0 data7_0 pattern7_0 lv_pattern 0 sg13g2_buf_2
vpattern7_1 pattern7_1 0 pwl(0 0 8.125n 0 8.175n {vdd_lv} 11.325n {vdd_lv} 11.375n 0)
xpattern7_1 data7_1 pattern7_1 lv_pattern 0 sg13g2_buf_2
vpattern7_2 pattern7_2 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 4.925n {vdd_lv} 4.975n 0 11.325n 0 11.375n {vdd_lv} 14.525n {vdd_lv} 14.575n 0)
xpattern7_2 data7_2 pattern7_2 lv_pattern 0 sg13g2_buf_2
vpattern7_3 pattern7_3 0 pwl(0 0)
xpattern7_3 data7_3 pattern7_3 lv_pattern 0 sg13g2_buf_2
vpattern8_0 pattern8_0 0 pwl(0 0 1.725n 0 1.775n {vdd_lv} 8.125n {vdd_lv} 8.175n 0 11.325n 0 11.375n {vdd_lv})
xpattern8_0 data8_0 pattern8_0 lv_pattern 0 sg13g2_buf_2
vpattern8_1 pattern8_1 0 pwl(0 {vdd_lv} 1.725n {vdd_lv} 1.775n 0 8.125n 0 8.175n {vdd_lv} 11.325n {vdd_lv} 11.375n 0 14.525n 0 14.575n {vdd_lv})
xpattern8_1 data8_1 pattern8_1 lv_pattern 0 sg13g2_buf_2
vpattern8_2 pattern8_2 0 pwl(0 0 4.925n 0 4.975n {vdd_lv} 8.125n {vdd_lv} 8.175n 0 11.325n 0 11.375n {vdd_lv} 14.525n {vdd_lv} 14.575n 0)
xpattern8_2 data8_2 pattern8_2 lv_pattern 0 sg13g2_buf_2
vpattern8_3 pattern8_3 0 pwl(0 0 1.725n 0 1.775n {vdd_lv})
xpattern8_3 data8_3 pattern8_3 lv_pattern 0 sg13g2_buf_2

* the dynamic flop nodes float at dc, so the operating point needs a leak to ground
.options rshunt=1e12
.tran 5p 19n
.save v(clk1g25) v(clk312) v(lv_clock) v(lv_c2e) v(vgn) v(vcas) v(xclock.gate_p) v(xclock.gate_n)
+ v(xclock.first_p) v(xclock.first_n) v(xclock.second_p) v(xclock.second_n) v(xclock.drive) v(xclock.drive_dummy) v(q0) v(dp0)
+ v(dn0) v(xc2e0.true) v(xc2e0.inverse) v(xc2e0.emitter_n) v(xc2e0.emitter_p) v(xc2e0.tail) v(xc2e0.lower_n) v(xc2e0.lower_p)
+ v(xc2e0.upper) v(q1) v(dp1) v(dn1) v(xc2e1.true) v(xc2e1.inverse) v(xc2e1.emitter_n) v(xc2e1.emitter_p)
+ v(xc2e1.tail) v(xc2e1.lower_n) v(xc2e1.lower_p) v(xc2e1.upper) v(q2) v(dp2) v(dn2) v(xc2e2.true)
+ v(xc2e2.inverse) v(xc2e2.emitter_n) v(xc2e2.emitter_p) v(xc2e2.tail) v(xc2e2.lower_n) v(xc2e2.lower_p) v(xc2e2.upper) v(q3)
+ v(dp3) v(dn3) v(xc2e3.true) v(xc2e3.inverse) v(xc2e3.emitter_n) v(xc2e3.emitter_p) v(xc2e3.tail) v(xc2e3.lower_n)
+ v(xc2e3.lower_p) v(xc2e3.upper) v(q4) v(dp4) v(dn4) v(xc2e4.true) v(xc2e4.inverse) v(xc2e4.emitter_n)
+ v(xc2e4.emitter_p) v(xc2e4.tail) v(xc2e4.lower_n) v(xc2e4.lower_p) v(xc2e4.upper) v(q5) v(dp5) v(dn5)
+ v(xc2e5.true) v(xc2e5.inverse) v(xc2e5.emitter_n) v(xc2e5.emitter_p) v(xc2e5.tail) v(xc2e5.lower_n) v(xc2e5.lower_p) v(xc2e5.upper)
+ v(q6) v(dp6) v(dn6) v(xc2e6.true) v(xc2e6.inverse) v(xc2e6.emitter_n) v(xc2e6.emitter_p) v(xc2e6.tail)
+ v(xc2e6.lower_n) v(xc2e6.lower_p) v(xc2e6.upper) v(q7) v(dp7) v(dn7) v(xc2e7.true) v(xc2e7.inverse)
+ v(xc2e7.emitter_n) v(xc2e7.emitter_p) v(xc2e7.tail) v(xc2e7.lower_n) v(xc2e7.lower_p) v(xc2e7.upper) v(q8) v(dp8)
+ v(dn8) v(xc2e8.true) v(xc2e8.inverse) v(xc2e8.emitter_n) v(xc2e8.emitter_p) v(xc2e8.tail) v(xc2e8.lower_n) v(xc2e8.lower_p)
+ v(xc2e8.upper) i(vvdd) i(vvdd_clock) i(vlv_clock) i(vlv_divider) i(vlv_serial) i(vlv_c2e)

.control
run
linearize
define larger(a, b) (a + b + abs(a - b)) / 2
define smaller(a, b) (a + b - abs(a - b)) / 2
let step = time[1] - time[0]
let points = length(time)
let half = v(lv_clock)[0] / 2
let clock = v(clk1g25)
let divided = v(clk312)
let bit_time = 800p
let sample_phase = 600p
let first_change = 1.75n
let word_time = 3.2n

* expected serial streams, d0 first, words 1 to 5
compose expect0 values 0 1 0 0 0 1 1 1 1 0 0 1 0 0 0 1 0 1 1 0
compose expect1 values 0 1 1 0 0 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0
compose expect2 values 1 1 1 0 1 0 0 0 0 1 1 1 0 0 0 1 0 0 1 0
compose expect3 values 0 0 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1
compose expect4 values 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1
compose expect5 values 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1
compose expect6 values 0 1 0 1 0 1 1 1 1 1 1 1 0 0 0 0 0 0 1 0
compose expect7 values 0 0 1 0 0 0 0 0 1 1 0 0 0 0 1 0 1 0 0 0
compose expect8 values 1 0 0 1 1 0 1 1 0 1 0 1 1 0 1 1 1 1 0 1

* clk312 falls and the clk1g25 rise that makes each
compose fall_time values 0 0 0 0 0
compose load_time values 0 0 0 0 0
let falls = 0
let k = 1
while k < points
  if (divided[k - 1] ge half) and (divided[k] lt half)
    let fall_time[falls] = time[k - 1] + step * (divided[k - 1] - half) / (divided[k - 1] - divided[k])
    let m = k
    while m > 1
      if (clock[m - 1] lt half) and (clock[m] ge half)
        let load_time[falls] = time[m - 1] + step * (half - clock[m - 1]) / (clock[m] - clock[m - 1])
        break
      end
      let m = m - 1
    end
    let falls = falls + 1
    if falls ge 5
      break
    end
  end
  let k = k + 1
end

* serial bits against the words, and the delay of every data edge
let errors = 0
let bits = 0
let delay_sum = 0
let delay_count = 0
let delay_min = 1
let delay_max = 0
let serial_sum = 0
let serial_count = 0
let serial_max = 0
foreach lane 0 1 2 3 4 5 6 7 8
  let expect = expect$lane
  let difference = v(dp$lane) - v(dn$lane)
  let serial = v(q$lane) - half
  let w = 0
  while w < 5
    let j = 0
    while j < 4
      let slot = 4 * w + j
      let bits = bits + 1
      let start = load_time[w] + j * bit_time
      let index = floor((start + sample_phase) / step + 0.5)
      if (w ge falls) or (index ge points)
        let errors = errors + 1
      else
        let seen = difference[index] gt 0
        let errors = errors + abs(seen - expect[slot])
        if slot > 0
          if expect[slot] ne expect[slot - 1]
            let m = floor(start / step)
            let last = smaller(m + floor(bit_time / step), points - 1)
            while m < last
              if (difference[m] gt 0) ne (difference[m + 1] gt 0)
                let delay = time[m] + step * difference[m] / (difference[m] - difference[m + 1]) - start
                let delay_sum = delay_sum + delay
                let delay_count = delay_count + 1
                let delay_min = smaller(delay_min, delay)
                let delay_max = larger(delay_max, delay)
                break
              end
              let m = m + 1
            end
            let m = floor(start / step)
            while m < last
              if (serial[m] gt 0) ne (serial[m + 1] gt 0)
                let delay = time[m] + step * serial[m] / (serial[m] - serial[m + 1]) - start
                let serial_sum = serial_sum + delay
                let serial_count = serial_count + 1
                let serial_max = larger(serial_max, delay)
                break
              end
              let m = m + 1
            end
          end
        end
      end
      let j = j + 1
    end
    let w = w + 1
  end
end

* swing and device voltages after the first load
let first = floor(load_time[0] / step)
let last = points - 1
let swing = 10
let tail_min = 10
let lv_max = 0
let vbc_max = -10
let vce_max = 0
foreach lane 0 1 2 3 4 5 6 7 8
  let swing = smaller(swing, vecmax(v(dp$lane)[first, last]) - vecmin(v(dp$lane)[first, last]))
  let swing = smaller(swing, vecmax(v(dn$lane)[first, last]) - vecmin(v(dn$lane)[first, last]))
  let tail_min = smaller(tail_min, vecmin(v(xc2e{$lane}.tail)[first, last]))
  let lv_max = larger(lv_max, vecmax(abs(v(q$lane))))
  let lv_max = larger(lv_max, vecmax(abs(v(xc2e{$lane}.inverse))))
  let lv_max = larger(lv_max, vecmax(abs(v(lv_c2e) - v(q$lane))))
  let lv_max = larger(lv_max, vecmax(abs(v(lv_c2e) - v(xc2e{$lane}.inverse))))
  let lv_max = larger(lv_max, vecmax(abs(v(q$lane) - v(xc2e{$lane}.inverse))))
  let lv_max = larger(lv_max, vecmax(abs(v(xc2e{$lane}.emitter_n))))
  let lv_max = larger(lv_max, vecmax(abs(v(xc2e{$lane}.emitter_n) - v(q$lane))))
  let lv_max = larger(lv_max, vecmax(abs(v(xc2e{$lane}.emitter_n) - v(xc2e{$lane}.tail))))
  let lv_max = larger(lv_max, vecmax(abs(v(xc2e{$lane}.emitter_p))))
  let lv_max = larger(lv_max, vecmax(abs(v(xc2e{$lane}.emitter_p) - v(xc2e{$lane}.inverse))))
  let lv_max = larger(lv_max, vecmax(abs(v(xc2e{$lane}.emitter_p) - v(xc2e{$lane}.tail))))
  let lv_max = larger(lv_max, vecmax(abs(v(xc2e{$lane}.tail) - v(q$lane))))
  let lv_max = larger(lv_max, vecmax(abs(v(xc2e{$lane}.tail) - v(xc2e{$lane}.inverse))))
  let lv_max = larger(lv_max, vecmax(abs(v(xc2e{$lane}.tail) - v(vgn))))
  let vbc_max = larger(vbc_max, vecmax(v(vcas) - v(xc2e{$lane}.lower_n)))
  let vbc_max = larger(vbc_max, vecmax(v(vcas) - v(xc2e{$lane}.lower_p)))
  let vbc_max = larger(vbc_max, vecmax(v(xc2e{$lane}.upper) - v(dn$lane)))
  let vbc_max = larger(vbc_max, vecmax(v(xc2e{$lane}.upper) - v(dp$lane)))
  let vce_max = larger(vce_max, vecmax(v(xc2e{$lane}.lower_n) - v(xc2e{$lane}.emitter_n)))
  let vce_max = larger(vce_max, vecmax(v(xc2e{$lane}.lower_p) - v(xc2e{$lane}.emitter_p)))
  let vce_max = larger(vce_max, vecmax(v(dn$lane) - v(xc2e{$lane}.lower_n)))
  let vce_max = larger(vce_max, vecmax(v(dp$lane) - v(xc2e{$lane}.lower_p)))
end
foreach node gate_p gate_n first_p first_n second_p second_n drive drive_dummy
  let lv_max = larger(lv_max, vecmax(abs(v(xclock.{$node}))))
  let lv_max = larger(lv_max, vecmax(abs(v(lv_clock) - v(xclock.{$node}))))
end
let lv_max = larger(lv_max, vecmax(abs(v(xclock.gate_p) - v(xclock.first_p))))
let lv_max = larger(lv_max, vecmax(abs(v(xclock.gate_n) - v(xclock.first_n))))
let lv_max = larger(lv_max, vecmax(abs(v(xclock.first_p) - v(xclock.second_p))))
let lv_max = larger(lv_max, vecmax(abs(v(xclock.first_n) - v(xclock.second_n))))
let lv_max = larger(lv_max, vecmax(abs(v(xclock.second_p) - v(xclock.second_n))))
let lv_max = larger(lv_max, vecmax(abs(v(xclock.second_p) - v(xclock.drive))))
let lv_max = larger(lv_max, vecmax(abs(v(xclock.second_n) - v(xclock.drive_dummy))))
let lv_max = larger(lv_max, vecmax(abs(v(xclock.drive) - v(clk1g25))))
let lv_max = larger(lv_max, vecmax(abs(v(clk1g25))))
let lv_max = larger(lv_max, vecmax(abs(v(lv_clock) - v(clk1g25))))

* supply currents over three clk312 periods
let finish = smaller(floor((load_time[0] + 9.6n) / step), last)
let i_cml2cmos_lv = mean(-i(vlv_clock)[first, finish])
let i_cml2cmos_vdd = mean(-i(vvdd_clock)[first, finish])
let i_cdiv4 = mean(-i(vlv_divider)[first, finish])
let i_ser4 = mean(-i(vlv_serial)[first, finish]) / 9
let i_c2e_lv = mean(-i(vlv_c2e)[first, finish]) / 9
let i_c2e_vdd = mean(-i(vvdd)[first, finish]) / 9
let i_lv = i_cml2cmos_lv + i_cdiv4 + 9 * i_ser4 + 9 * i_c2e_lv
let i_vdd = i_cml2cmos_vdd + 9 * i_c2e_vdd

* figures
let clk312_mhz = 0
if falls ge 5
  let clk312_mhz = 4 / (fall_time[4] - fall_time[0]) / 1e6
end
let load_to_fall_ps = mean(fall_time - load_time) * 1e12
let data_setup_ps = (load_time[0] - first_change) * 1e12
let data_hold_ps = (first_change + word_time - load_time[0]) * 1e12
let q_delay_ps = 0
let q_delay_min_ps = 0
let q_delay_max_ps = 0
if delay_count > 0
  let q_delay_ps = delay_sum / delay_count * 1e12
  let q_delay_min_ps = delay_min * 1e12
  let q_delay_max_ps = delay_max * 1e12
end
let ser4_delay_ps = 0
let ser4_delay_max_ps = 0
if serial_count > 0
  let ser4_delay_ps = serial_sum / serial_count * 1e12
  let ser4_delay_max_ps = serial_max * 1e12
end
let c2e_swing_mv = swing * 1000
let i_lv_ma = i_lv * 1000
let i_vdd_ma = i_vdd * 1000
let i_cml2cmos_lv_ma = i_cml2cmos_lv * 1000
let i_cml2cmos_vdd_ma = i_cml2cmos_vdd * 1000
let i_cdiv4_ma = i_cdiv4 * 1000
let i_ser4_ma = i_ser4 * 1000
let i_c2e_lv_ma = i_c2e_lv * 1000
let i_c2e_vdd_ma = i_c2e_vdd * 1000
echo "errors = $&errors"
echo "bits = $&bits"
echo "clk312_mhz = $&clk312_mhz"
echo "load_to_fall_ps = $&load_to_fall_ps"
echo "data_setup_ps = $&data_setup_ps"
echo "data_hold_ps = $&data_hold_ps"
echo "q_delay_ps = $&q_delay_ps"
echo "q_delay_min_ps = $&q_delay_min_ps"
echo "q_delay_max_ps = $&q_delay_max_ps"
echo "ser4_delay_ps = $&ser4_delay_ps"
echo "ser4_delay_max_ps = $&ser4_delay_max_ps"
echo "c2e_swing_mv = $&c2e_swing_mv"
echo "i_lv_ma = $&i_lv_ma"
echo "i_vdd_ma = $&i_vdd_ma"
echo "i_cml2cmos_lv_ma = $&i_cml2cmos_lv_ma"
echo "i_cml2cmos_vdd_ma = $&i_cml2cmos_vdd_ma"
echo "i_cdiv4_ma = $&i_cdiv4_ma"
echo "i_ser4_ma = $&i_ser4_ma"
echo "i_c2e_lv_ma = $&i_c2e_lv_ma"
echo "i_c2e_vdd_ma = $&i_c2e_vdd_ma"
echo "lv_max_v = $&lv_max"
echo "vbc_max_v = $&vbc_max"
echo "vce_max_v = $&vce_max"
echo "tail_min_v = $&tail_min"
.endc
.end
