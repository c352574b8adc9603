.subckt cdiv4 clk1g25 clk312 vdd_lv gnd

* all four states of the two-bit johnson counter are on its cycle, so it counts from any state

* local clock
* clock goes through a pass gate with the inverter's delay, so both gates of every flop pass
* gate switch together and their coupling into the held nodes cancels
xm1 clock_inverse clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=1.4u l=0.13u $ two flops
xm2 clock_inverse clk1g25 gnd gnd sg13_lv_nmos w=0.7u l=0.13u $ two flops
xm3 clock vdd_lv clk1g25 gnd sg13_lv_nmos w=0.7u l=0.13u $ on resistance times the flop gates near the inverter delay
xm4 clock gnd clk1g25 vdd_lv sg13_lv_pmos w=1.4u l=0.13u $ on resistance times the flop gates near the inverter delay

* first flop, takes not state1
xm5 state1_inverse clock_inverse first_master gnd sg13_lv_nmos w=0.8u l=0.13u $ input gate, open while the clock is low
xm6 state1_inverse clock first_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ input gate, open while the clock is low
xm7 first_held first_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ slave gate
xm8 first_held first_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ slave gate
xm9 first_master first_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ keeper, long so the input gate overrides it
xm10 first_master first_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ keeper, long so the input gate overrides it
xm11 first_held clock first_slave gnd sg13_lv_nmos w=0.6u l=0.13u $ wide, on the clk1g25 to clk312 path
xm12 first_held clock_inverse first_slave vdd_lv sg13_lv_pmos w=1.2u l=0.13u $ wide, on the clk1g25 to clk312 path
xm13 state0 first_slave vdd_lv vdd_lv sg13_lv_pmos w=1.4u l=0.13u $ output buffer and the second flop
xm14 state0 first_slave gnd gnd sg13_lv_nmos w=0.7u l=0.13u $ output buffer and the second flop
xm15 first_slave state0 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ keeper, long so the slave gate overrides it
xm16 first_slave state0 gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ keeper, long so the slave gate overrides it

* second flop, takes state0
xm17 state0 clock_inverse second_master gnd sg13_lv_nmos w=0.8u l=0.13u $ as the first flop
xm18 state0 clock second_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the first flop
xm19 second_held second_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the first flop
xm20 second_held second_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the first flop
xm21 second_master second_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the first flop
xm22 second_master second_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the first flop
xm23 second_held clock second_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the first flop
xm24 second_held clock_inverse second_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the first flop
xm25 state1 second_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one inverter
xm26 state1 second_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one inverter
xm27 second_slave state1 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the first flop
xm28 second_slave state1 gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the first flop
xm29 state1_inverse state1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one input gate
xm30 state1_inverse state1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one input gate

* output buffer
xm31 drive state0 vdd_lv vdd_lv sg13_lv_pmos w=4u l=0.13u $ fan-out of four into the last stage
xm32 drive state0 gnd gnd sg13_lv_nmos w=2u l=0.13u $ fan-out of four into the last stage
xm33 clk312 drive vdd_lv vdd_lv sg13_lv_pmos w=16u l=0.13u $ 9 ser4 pins, logic and 70 fF of route, so load is registered in time at ss
xm34 clk312 drive gnd gnd sg13_lv_nmos w=8u l=0.13u $ 9 ser4 pins, logic and 70 fF of route, so load is registered in time at ss

* wire loads
xcw1 clock_inverse gnd cparasitic c=1f
xcw2 clock gnd cparasitic c=1f
xcw3 first_master gnd cparasitic c=1f
xcw4 first_slave gnd cparasitic c=1f
xcw5 second_master gnd cparasitic c=1f
xcw6 second_slave gnd cparasitic c=1f
xcw7 state0 gnd cparasitic c=2f
xcw8 state1 gnd cparasitic c=2f
xcw9 clk312 gnd cparasitic c=30f
.ends cdiv4
