.subckt ser4 d0 d1 d2 d3 clk1g25 clk312 q vdd_lv gnd

* load select
* phase is clk312 one clk1g25 cycle late, so load is high only in the clk1g25 cycle before the
* clk312 fall. the register takes d on the clk1g25 rise that makes clk312 fall, and the cdiv4
* delay after that rise is the hold margin of load.
xm1 phase1 clk312 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ stacked pull-up, twice the nmos
xm2 phase2 clk1g25 phase1 vdd_lv sg13_lv_pmos w=1u l=0.13u $ stacked pull-up, twice the nmos
xm3 phase2 clk312 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ minimum for 1.25 GHz
xm4 phase3 clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ precharge only
xm5 phase3 phase2 phase4 gnd sg13_lv_nmos w=0.5u l=0.13u $ stacked evaluate
xm6 phase4 clk1g25 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ stacked evaluate
xm7 phase_inverse phase3 vdd_lv vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ one inverter load
xm8 phase_inverse clk1g25 phase5 gnd sg13_lv_nmos w=0.5u l=0.13u $ stacked, one inverter load
xm9 phase5 phase3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ stacked, one inverter load
xm10 phase phase_inverse vdd_lv vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ one nand input
xm11 phase phase_inverse gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one nand input
xm12 load_inverse clk312 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ parallel pull-up
xm13 load_inverse phase vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ parallel pull-up
xm14 load_inverse clk312 nand1 gnd sg13_lv_nmos w=1u l=0.13u $ stacked pull-down, doubled
xm15 nand1 phase gnd gnd sg13_lv_nmos w=1u l=0.13u $ stacked pull-down, doubled
xm16 load load_inverse vdd_lv vdd_lv sg13_lv_pmos w=1.4u l=0.13u $ six pass gates
xm17 load load_inverse gnd gnd sg13_lv_nmos w=0.7u l=0.13u $ six pass gates

* bit 3, no shift input because nothing shifted into it is ever read
xm18 bit3a d3 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ stacked pull-up, twice the nmos
xm19 bit3b clk1g25 bit3a vdd_lv sg13_lv_pmos w=1u l=0.13u $ stacked pull-up, twice the nmos
xm20 bit3b d3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ minimum for 1.25 GHz
xm21 bit3c clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ precharge only
xm22 bit3c bit3b bit3d gnd sg13_lv_nmos w=0.5u l=0.13u $ stacked evaluate
xm23 bit3d clk1g25 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ stacked evaluate
xm24 bit3e bit3c vdd_lv vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ one inverter load
xm25 bit3e clk1g25 bit3f gnd sg13_lv_nmos w=0.5u l=0.13u $ stacked, one inverter load
xm26 bit3f bit3c gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ stacked, one inverter load
xm27 bit3 bit3e vdd_lv vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ one pass gate
xm28 bit3 bit3e gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one pass gate

* bit 2
xm29 next2 load d2 gnd sg13_lv_nmos w=0.5u l=0.13u $ pass gate into one flop input
xm30 next2 load_inverse d2 vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ pass gate into one flop input
xm31 next2 load_inverse bit3 gnd sg13_lv_nmos w=0.5u l=0.13u $ pass gate into one flop input
xm32 next2 load bit3 vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ pass gate into one flop input
xm33 bit2a next2 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm34 bit2b clk1g25 bit2a vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm35 bit2b next2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm36 bit2c clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as bit 3
xm37 bit2c bit2b bit2d gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm38 bit2d clk1g25 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm39 bit2e bit2c vdd_lv vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ as bit 3
xm40 bit2e clk1g25 bit2f gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm41 bit2f bit2c gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm42 bit2 bit2e vdd_lv vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ as bit 3
xm43 bit2 bit2e gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3

* bit 1
xm44 next1 load d1 gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 2
xm45 next1 load_inverse d1 vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as bit 2
xm46 next1 load_inverse bit2 gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 2
xm47 next1 load bit2 vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as bit 2
xm48 bit1a next1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm49 bit1b clk1g25 bit1a vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm50 bit1b next1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm51 bit1c clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as bit 3
xm52 bit1c bit1b bit1d gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm53 bit1d clk1g25 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm54 bit1e bit1c vdd_lv vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ as bit 3
xm55 bit1e clk1g25 bit1f gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm56 bit1f bit1c gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm57 bit1 bit1e vdd_lv vdd_lv sg13_lv_pmos w=0.7u l=0.13u $ as bit 3
xm58 bit1 bit1e gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3

* bit 0, out first
xm59 next0 load d0 gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 2
xm60 next0 load_inverse d0 vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as bit 2
xm61 next0 load_inverse bit1 gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 2
xm62 next0 load bit1 vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as bit 2
xm63 bit0a next0 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm64 bit0b clk1g25 bit0a vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm65 bit0b next0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm66 bit0c clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as bit 3
xm67 bit0c bit0b bit0d gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm68 bit0d clk1g25 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm69 bit0e bit0c vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ stacked, drives the larger output inverter
xm70 bit0e clk1g25 bit0f gnd sg13_lv_nmos w=0.7u l=0.13u $ stacked, drives the larger output inverter
xm71 bit0f bit0c gnd gnd sg13_lv_nmos w=0.7u l=0.13u $ stacked, drives the larger output inverter
xm72 q bit0e vdd_lv vdd_lv sg13_lv_pmos w=2.8u l=0.13u $ c2e switch and inverter plus route in 40 ps
xm73 q bit0e gnd gnd sg13_lv_nmos w=1.4u l=0.13u $ c2e switch and inverter plus route in 40 ps

* wire loads
xcw1 load gnd cparasitic c=3f
xcw2 load_inverse gnd cparasitic c=3f
xcw3 q gnd cparasitic c=5f
.ends ser4
