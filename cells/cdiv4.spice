.subckt cdiv4 clk1g25 clk312 vdd_lv gnd

* flops as in ser4. all four states of the two-bit johnson counter are on its cycle, so it counts
* from any state.

* local clock
xm1 clock_inverse clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ eight flop gates
xm2 clock_inverse clk1g25 gnd gnd sg13_lv_nmos w=0.35u l=0.13u $ eight flop gates
xm3 clock vdd_lv clk1g25 gnd sg13_lv_nmos w=0.35u l=0.13u $ on resistance times the flop gates near the inverter delay
xm4 clock gnd clk1g25 vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ on resistance times the flop gates near the inverter delay

* first flop, takes not state1
xm5 state1_inverse clock_inverse first_master gnd sg13_lv_nmos w=0.4u l=0.13u $ input gate, narrow to slow the master edge
xm6 state1_inverse clock first_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ input gate, narrow to slow the master edge
xm7 first_held first_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ drives the slave gate and keeper
xm8 first_held first_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ drives the slave gate and keeper
xm9 first_master_keep first_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum so that a new bit overrides it
xm10 first_master_keep first_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum so that a new bit overrides it
xm11 first_master_keep clock first_master gnd sg13_lv_nmos w=0.3u l=0.13u $ keeper gate
xm12 first_master_keep clock_inverse first_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ keeper gate
xm13 first_held clock first_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ slave gate, on the clock to output path
xm14 first_held clock_inverse first_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ slave gate, on the clock to output path
xm15 state0 first_slave vdd_lv vdd_lv sg13_lv_pmos w=1.4u l=0.13u $ drives the output buffer and the second flop
xm16 state0 first_slave gnd gnd sg13_lv_nmos w=0.7u l=0.13u $ drives the output buffer and the second flop
xm17 first_slave_keep state0 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum so that a new bit overrides it
xm18 first_slave_keep state0 gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum so that a new bit overrides it
xm19 first_slave_keep clock_inverse first_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ keeper gate
xm20 first_slave_keep clock first_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ keeper gate

* second flop, takes state0
xm21 state0 clock_inverse second_master gnd sg13_lv_nmos w=0.4u l=0.13u $ as the first flop
xm22 state0 clock second_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ as the first flop
xm23 second_held second_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the first flop
xm24 second_held second_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the first flop
xm25 second_master_keep second_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the first flop
xm26 second_master_keep second_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the first flop
xm27 second_master_keep clock second_master gnd sg13_lv_nmos w=0.3u l=0.13u $ as the first flop
xm28 second_master_keep clock_inverse second_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the first flop
xm29 second_held clock second_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the first flop
xm30 second_held clock_inverse second_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the first flop
xm31 state1 second_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one inverter and its keeper
xm32 state1 second_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one inverter and its keeper
xm33 second_slave_keep state1 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the first flop
xm34 second_slave_keep state1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the first flop
xm35 second_slave_keep clock_inverse second_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ as the first flop
xm36 second_slave_keep clock second_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the first flop
xm37 state1_inverse state1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one input gate
xm38 state1_inverse state1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one input gate
xc1 state1_inverse gnd cap_cmim w=2u l=2u $ against miller kicks

* output buffer
xm39 drive state0 vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ fan-out of four into the last stage
xm40 drive state0 gnd gnd sg13_lv_nmos w=1u l=0.13u $ fan-out of four into the last stage
xm41 clk312 drive vdd_lv vdd_lv sg13_lv_pmos w=8u l=0.13u $ 9 ser4 pins, logic and 30 fF of route in 100 ps
xm42 clk312 drive gnd gnd sg13_lv_nmos w=4u l=0.13u $ 9 ser4 pins, logic and 30 fF of route in 100 ps

* wire loads
xcw1 state0 gnd cparasitic c=2f
xcw2 state1 gnd cparasitic c=2f
xcw3 clk312 gnd cparasitic c=30f
.ends cdiv4
