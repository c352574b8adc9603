.subckt ser4 d0 d1 d2 d3 clk1g25 clk312 q vdd_lv gnd

* every flop is a static master-slave pair of transmission-gate latches with gated inverter
* keepers, so no node is left floating at either clock level and the operating point is defined.

* local clock
xm1 clock_inverse clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ twenty gate pins and the next inverter
xm2 clock_inverse clk1g25 gnd gnd sg13_lv_nmos w=1u l=0.13u $ twenty gate pins and the next inverter
xm3 clock clock_inverse vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ twenty gate pins
xm4 clock clock_inverse gnd gnd sg13_lv_nmos w=1u l=0.13u $ twenty gate pins

* load select
* phase is clk312 one clk1g25 cycle late, so load is high only in the clk1g25 cycle before the
* clk312 fall. the register takes d on the clk1g25 rise that makes clk312 fall, and the cdiv4
* delay after that rise is the hold margin of load.
xm5 phase_master clk312 phase_master_in clock_inverse gnd sg13_lv_nmos w=0.5u l=0.13u $ placeholder
.ends ser4
