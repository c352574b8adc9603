.subckt ser4 d0 d1 d2 d3 clk1g25 clk312 q vdd_lv gnd

* static flops with clocked keepers, so no node floats while the clocks move. the mim
* capacitors take the charge of the clock gates and the miller charge of fast edges, which
* would otherwise lift the lightly loaded nodes past the rails.

* local clock
* clock goes through a pass gate with the inverter delay, so both halves of every flop gate
* switch together
xm1 clock_inverse clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=1.5u l=0.13u $ twenty flop gates, slow edges keep the kicks small
xm2 clock_inverse clk1g25 gnd gnd sg13_lv_nmos w=0.75u l=0.13u $ twenty flop gates, slow edges keep the kicks small
xm3 clock vdd_lv clk1g25 gnd sg13_lv_nmos w=0.75u l=0.13u $ on resistance times the flop gates near the inverter delay
xm4 clock gnd clk1g25 vdd_lv sg13_lv_pmos w=1.5u l=0.13u $ on resistance times the flop gates near the inverter delay

* load select
* phase is clk312 one clk1g25 cycle late, so load is high only in the clk1g25 cycle before the
* clk312 fall. the register takes d on the clk1g25 rise that makes clk312 fall, and the cdiv4
* delay after that rise is the hold margin of load.
xm5 clk312 clock_inverse phase_master gnd sg13_lv_nmos w=0.4u l=0.13u $ input gate, narrow to slow the master edge
xm6 clk312 clock phase_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ input gate, narrow to slow the master edge
xm7 phase_held phase_master vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ slave gate and keeper, narrow to slow its edge
xm8 phase_held phase_master gnd gnd sg13_lv_nmos w=0.25u l=0.13u $ slave gate and keeper, narrow to slow its edge
xm9 phase_master_keep phase_held vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ keeper, holds the node only
xm10 phase_master_keep phase_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ keeper, holds the node only
xm11 phase_master_keep clock phase_master gnd sg13_lv_nmos w=0.3u l=0.13u $ keeper gate
xm12 phase_master_keep clock_inverse phase_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ keeper gate
xm13 phase_held clock phase_slave gnd sg13_lv_nmos w=0.5u l=0.13u $ slave gate, on the clock to output path
xm14 phase_held clock_inverse phase_slave vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ slave gate, on the clock to output path
xm15 phase phase_slave vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u $ one nand input and its keeper
xm16 phase phase_slave gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ one nand input and its keeper
xm17 phase_slave_keep phase vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ keeper, holds the node only
xm18 phase_slave_keep phase gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ keeper, holds the node only
xm19 phase_slave_keep clock_inverse phase_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ keeper gate
xm20 phase_slave_keep clock phase_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ keeper gate
xc1 phase_held gnd cap_cmim w=1.5u l=1.5u $ about 3.4 fF against clock and miller kicks
xc2 phase_master_keep gnd cap_cmim w=1.5u l=1.5u $ about 3.4 fF against clock and miller kicks
xc3 phase_slave_keep gnd cap_cmim w=1.5u l=1.5u $ about 3.4 fF against clock and miller kicks

* clk312 falls while phase is still high, so clk312 sits at the foot of the stack and nand1 is
* never left floating at ground
xm21 load_inverse clk312 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ parallel pull-up
xm22 load_inverse phase vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ parallel pull-up
xm23 load_inverse phase nand1 gnd sg13_lv_nmos w=0.5u l=0.13u $ stacked pull-down, slow phase edge
xm24 nand1 clk312 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ stacked pull-down, slow phase edge
xm25 load load_inverse vdd_lv vdd_lv sg13_lv_pmos w=1.4u l=0.13u $ six pass gates
xm26 load load_inverse gnd gnd sg13_lv_nmos w=0.7u l=0.13u $ six pass gates
xm27 select_inverse vdd_lv load_inverse gnd sg13_lv_nmos w=0.7u l=0.13u $ matches the inverter delay, so the select halves switch together
xm28 select_inverse gnd load_inverse vdd_lv sg13_lv_pmos w=1.4u l=0.13u $ matches the inverter delay, so the select halves switch together
xc4 select_inverse gnd cap_cmim w=1.5u l=1.5u $ as the flop nodes

* bit 3, no shift input because nothing shifted into it is ever read
xm29 d3 clock_inverse bit3_master gnd sg13_lv_nmos w=0.4u l=0.13u $ as the phase flop
xm30 d3 clock bit3_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ as the phase flop
xm31 bit3_held bit3_master vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as the phase flop
xm32 bit3_held bit3_master gnd gnd sg13_lv_nmos w=0.25u l=0.13u $ as the phase flop
xm33 bit3_master_keep bit3_held vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm34 bit3_master_keep bit3_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm35 bit3_master_keep clock bit3_master gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm36 bit3_master_keep clock_inverse bit3_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm37 bit3_held clock bit3_slave gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm38 bit3_held clock_inverse bit3_slave vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as the phase flop
xm39 bit3 bit3_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one pass gate and its keeper
xm40 bit3 bit3_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one pass gate and its keeper
xm41 bit3_slave_keep bit3 vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm42 bit3_slave_keep bit3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm43 bit3_slave_keep clock_inverse bit3_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm44 bit3_slave_keep clock bit3_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xc5 bit3_held gnd cap_cmim w=1.5u l=1.5u $ as the phase flop
xc6 bit3_master_keep gnd cap_cmim w=1.5u l=1.5u $ as the phase flop
xc7 bit3_slave_keep gnd cap_cmim w=1.5u l=1.5u $ as the phase flop

* bit 2
xm45 d2 load next2 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm46 d2 select_inverse next2 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm47 bit3 select_inverse next2 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm48 bit3 load next2 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm49 next2 clock_inverse bit2_master gnd sg13_lv_nmos w=0.4u l=0.13u $ as the phase flop
xm50 next2 clock bit2_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ as the phase flop
xm51 bit2_held bit2_master vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as the phase flop
xm52 bit2_held bit2_master gnd gnd sg13_lv_nmos w=0.25u l=0.13u $ as the phase flop
xm53 bit2_master_keep bit2_held vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm54 bit2_master_keep bit2_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm55 bit2_master_keep clock bit2_master gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm56 bit2_master_keep clock_inverse bit2_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm57 bit2_held clock bit2_slave gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm58 bit2_held clock_inverse bit2_slave vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as the phase flop
xm59 bit2 bit2_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm60 bit2 bit2_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm61 bit2_slave_keep bit2 vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm62 bit2_slave_keep bit2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm63 bit2_slave_keep clock_inverse bit2_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm64 bit2_slave_keep clock bit2_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xc8 bit2_held gnd cap_cmim w=1.5u l=1.5u $ as the phase flop
xc9 bit2_master_keep gnd cap_cmim w=1.5u l=1.5u $ as the phase flop
xc10 bit2_slave_keep gnd cap_cmim w=1.5u l=1.5u $ as the phase flop

* bit 1
xm65 d1 load next1 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm66 d1 select_inverse next1 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm67 bit2 select_inverse next1 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm68 bit2 load next1 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm69 next1 clock_inverse bit1_master gnd sg13_lv_nmos w=0.4u l=0.13u $ as the phase flop
xm70 next1 clock bit1_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ as the phase flop
xm71 bit1_held bit1_master vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as the phase flop
xm72 bit1_held bit1_master gnd gnd sg13_lv_nmos w=0.25u l=0.13u $ as the phase flop
xm73 bit1_master_keep bit1_held vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm74 bit1_master_keep bit1_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm75 bit1_master_keep clock bit1_master gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm76 bit1_master_keep clock_inverse bit1_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm77 bit1_held clock bit1_slave gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm78 bit1_held clock_inverse bit1_slave vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as the phase flop
xm79 bit1 bit1_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm80 bit1 bit1_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm81 bit1_slave_keep bit1 vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm82 bit1_slave_keep bit1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm83 bit1_slave_keep clock_inverse bit1_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm84 bit1_slave_keep clock bit1_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xc11 bit1_held gnd cap_cmim w=1.5u l=1.5u $ as the phase flop
xc12 bit1_master_keep gnd cap_cmim w=1.5u l=1.5u $ as the phase flop
xc13 bit1_slave_keep gnd cap_cmim w=1.5u l=1.5u $ as the phase flop

* bit 0, out first
xm85 d0 load next0 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm86 d0 select_inverse next0 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm87 bit1 select_inverse next0 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm88 bit1 load next0 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm89 next0 clock_inverse bit0_master gnd sg13_lv_nmos w=0.4u l=0.13u $ as the phase flop
xm90 next0 clock bit0_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ as the phase flop
xm91 bit0_held bit0_master vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as the phase flop
xm92 bit0_held bit0_master gnd gnd sg13_lv_nmos w=0.25u l=0.13u $ as the phase flop
xm93 bit0_master_keep bit0_held vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm94 bit0_master_keep bit0_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm95 bit0_master_keep clock bit0_master gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm96 bit0_master_keep clock_inverse bit0_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm97 bit0_held clock bit0_slave gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm98 bit0_held clock_inverse bit0_slave vdd_lv sg13_lv_pmos w=0.5u l=0.13u $ as the phase flop
xm99 q bit0_slave vdd_lv vdd_lv sg13_lv_pmos w=2.8u l=0.13u $ c2e switch and inverter plus route in 40 ps
xm100 q bit0_slave gnd gnd sg13_lv_nmos w=1.4u l=0.13u $ c2e switch and inverter plus route in 40 ps
xm101 bit0_slave_keep q vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm102 bit0_slave_keep q gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm103 bit0_slave_keep clock_inverse bit0_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm104 bit0_slave_keep clock bit0_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xc14 bit0_held gnd cap_cmim w=1.5u l=1.5u $ as the phase flop
xc15 bit0_master_keep gnd cap_cmim w=1.5u l=1.5u $ as the phase flop
xc16 bit0_slave_keep gnd cap_cmim w=1.5u l=1.5u $ as the phase flop

* wire loads
xcw1 load gnd cparasitic c=3f
xcw2 load_inverse gnd cparasitic c=3f
xcw3 q gnd cparasitic c=5f
.ends ser4
