.subckt cdiv4 clk1g25 clk312 vdd_lv gnd

* all four states of the two-bit johnson counter are on its cycle, so it counts from any state.
* state0 and inverse1 are dynamic while clk1g25 is low, so a simulation sets state0 with .ic
* to start from a known state.

* first flop, takes not state1
xm1 first1 state1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ stacked pull-up, twice the nmos
xm2 lead0 clk1g25 first1 vdd_lv sg13_lv_pmos w=1u l=0.13u $ stacked pull-up, twice the nmos
xm3 lead0 state1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ minimum for 1.25 GHz
xm4 mid0 clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ precharge only
xm5 mid0 lead0 foot0 gnd sg13_lv_nmos w=1u l=0.13u $ stacked evaluate, doubled
xm6 foot0 clk1g25 gnd gnd sg13_lv_nmos w=1u l=0.13u $ stacked evaluate, doubled
xm7 state0 mid0 vdd_lv vdd_lv sg13_lv_pmos w=1.4u l=0.13u $ drives the output buffer and the second flop
xm8 state0 clk1g25 tail0 gnd sg13_lv_nmos w=1u l=0.13u $ stacked, doubled
xm9 tail0 mid0 gnd gnd sg13_lv_nmos w=1u l=0.13u $ stacked, doubled

* second flop, takes state0
xm10 first2 state0 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the first flop
xm11 lead1 clk1g25 first2 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the first flop
xm12 lead1 state0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the first flop
xm13 mid1 clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ as the first flop
xm14 mid1 lead1 foot1 gnd sg13_lv_nmos w=1u l=0.13u $ as the first flop
xm15 foot1 clk1g25 gnd gnd sg13_lv_nmos w=1u l=0.13u $ as the first flop
xm16 inverse1 mid1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one inverter load
xm17 inverse1 clk1g25 tail1 gnd sg13_lv_nmos w=1u l=0.13u $ as the first flop
xm18 tail1 mid1 gnd gnd sg13_lv_nmos w=1u l=0.13u $ as the first flop

* restore state1 polarity
xm19 state1 inverse1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ light load, first flop input
xm20 state1 inverse1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ light load, first flop input

* output buffer
xm21 drive state0 vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ fan-out of four into the last stage
xm22 drive state0 gnd gnd sg13_lv_nmos w=1u l=0.13u $ fan-out of four into the last stage
xm23 clk312 drive vdd_lv vdd_lv sg13_lv_pmos w=8u l=0.13u $ 9 ser4 pins, logic and 30 fF of route in 100 ps
xm24 clk312 drive gnd gnd sg13_lv_nmos w=4u l=0.13u $ 9 ser4 pins, logic and 30 fF of route in 100 ps

* wire loads
xcw1 state0 gnd cparasitic c=2f
xcw2 state1 gnd cparasitic c=2f
xcw3 clk312 gnd cparasitic c=30f
.ends cdiv4
