.subckt ser4 d0 d1 d2 d3 clk1g25 clk312 q vdd_lv gnd

* static flops with clocked keepers, so no node floats while the clocks move. the mim
* capacitors take the charge of the clock gates and the miller charge of fast edges, which
* would otherwise lift lightly loaded nodes past the rails. the keepers carry no capacitor,
* because a slow keeper restores the old bit when the short clk1g25 high phase ends at ss_cold.

* local clock
* clock goes through a pass gate with the inverter delay, so both halves of every flop gate
* switch together
xm1 clock_inverse clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ twenty-four flop gates
xm2 clock_inverse clk1g25 gnd gnd sg13_lv_nmos w=1u l=0.13u $ twenty-four flop gates
xm3 clock vdd_lv clk1g25 gnd sg13_lv_nmos w=1u l=0.13u $ on resistance times the flop gates near the inverter delay
xm4 clock gnd clk1g25 vdd_lv sg13_lv_pmos w=2u l=0.13u $ on resistance times the flop gates near the inverter delay

* load select
* phase is clk312 one clk1g25 cycle late and late is phase one cycle later, so the window
* (phase and not late) is high for one clk1g25 cycle, and the register takes d on the rise that
* ends it. the select opens the shift path one flop delay after that rise.
xm5 clk312 clock_inverse phase_master gnd sg13_lv_nmos w=0.4u l=0.13u $ input gate, narrow to slow the master edge
xm6 clk312 clock phase_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ input gate, narrow to slow the master edge
xm7 phase_held phase_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ drives the slave gate and keeper
xm8 phase_held phase_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ drives the slave gate and keeper
xm9 phase_master_keep phase_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum so that a new bit overrides it
xm10 phase_master_keep phase_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum so that a new bit overrides it
xm11 phase_master_keep clock phase_master gnd sg13_lv_nmos w=0.3u l=0.13u $ keeper gate
xm12 phase_master_keep clock_inverse phase_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ keeper gate
xm13 phase_held clock phase_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ slave gate, on the clock to output path
xm14 phase_held clock_inverse phase_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ slave gate, on the clock to output path
xm15 phase phase_slave vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ late flop, window gate and keeper
xm16 phase phase_slave gnd gnd sg13_lv_nmos w=1u l=0.13u $ late flop, window gate and keeper
xm17 phase_slave_keep phase vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ keeper, minimum so that a new bit overrides it
xm18 phase_slave_keep phase gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ keeper, minimum so that a new bit overrides it
xm19 phase_slave_keep clock_inverse phase_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ keeper gate
xm20 phase_slave_keep clock phase_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ keeper gate
xc1 phase_held gnd cap_cmim w=1.5u l=1.5u $ about 3.5 fF against the miller kick of the clk312 edge

* late flop and window
xm21 phase clock_inverse late_master gnd sg13_lv_nmos w=0.4u l=0.13u $ as the phase flop
xm22 phase clock late_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ as the phase flop
xm23 late_held late_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm24 late_held late_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm25 late_master_keep late_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the phase flop
xm26 late_master_keep late_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm27 late_master_keep clock late_master gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm28 late_master_keep clock_inverse late_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm29 late_held clock late_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm30 late_held clock_inverse late_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm31 late late_slave vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ one inverter and its keeper
xm32 late late_slave gnd gnd sg13_lv_nmos w=1u l=0.13u $ one inverter and its keeper
xm33 late_slave_keep late vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the phase flop
xm34 late_slave_keep late gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm35 late_slave_keep clock_inverse late_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm36 late_slave_keep clock late_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xc2 late_held vdd_lv cap_cmim w=1.5u l=1.5u $ to vdd_lv, so late powers up low and the first window after the clocks start opens
xm37 late_inverse late vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ one select gate
xm38 late_inverse late gnd gnd sg13_lv_nmos w=1u l=0.13u $ one select gate
xc3 late_inverse gnd cap_cmim w=2u l=2u $ against miller kicks
xm39 phase late_inverse window gnd sg13_lv_nmos w=1u l=0.13u $ passes phase while late is low
xm40 phase late window vdd_lv sg13_lv_pmos w=1u l=0.13u $ passes phase while late is low
xm41 window late gnd gnd sg13_lv_nmos w=1u l=0.13u $ holds the window low while late is high
xc4 window gnd cap_cmim w=2u l=2u $ against miller kicks
xm42 load_inverse window vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ load inverter and select gate
xm43 load_inverse window gnd gnd sg13_lv_nmos w=1u l=0.13u $ load inverter and select gate
xm44 load load_inverse vdd_lv vdd_lv sg13_lv_pmos w=1.4u l=0.13u $ six pass gates
xm45 load load_inverse gnd gnd sg13_lv_nmos w=0.7u l=0.13u $ six pass gates
xm46 select_inverse vdd_lv load_inverse gnd sg13_lv_nmos w=0.7u l=0.13u $ matches the inverter delay, so the select halves switch together
xm47 select_inverse gnd load_inverse vdd_lv sg13_lv_pmos w=1.4u l=0.13u $ matches the inverter delay, so the select halves switch together
xc5 select_inverse gnd cap_cmim w=2u l=2u $ against miller kicks

* bit 3, no shift input because nothing shifted into it is ever read
xm48 d3 clock_inverse bit3_master gnd sg13_lv_nmos w=0.4u l=0.13u $ as the phase flop
xm49 d3 clock bit3_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ as the phase flop
xm50 bit3_held bit3_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm51 bit3_held bit3_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm52 bit3_master_keep bit3_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the phase flop
xm53 bit3_master_keep bit3_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm54 bit3_master_keep clock bit3_master gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm55 bit3_master_keep clock_inverse bit3_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm56 bit3_held clock bit3_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm57 bit3_held clock_inverse bit3_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm58 bit3 bit3_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one pass gate and its keeper
xm59 bit3 bit3_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one pass gate and its keeper
xm60 bit3_slave_keep bit3 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the phase flop
xm61 bit3_slave_keep bit3 gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm62 bit3_slave_keep clock_inverse bit3_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm63 bit3_slave_keep clock bit3_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop

* bit 2
xm64 d2 load next2 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm65 d2 select_inverse next2 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm66 bit3 select_inverse next2 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm67 bit3 load next2 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm68 next2 clock_inverse bit2_master gnd sg13_lv_nmos w=0.4u l=0.13u $ as the phase flop
xm69 next2 clock bit2_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ as the phase flop
xm70 bit2_held bit2_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm71 bit2_held bit2_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm72 bit2_master_keep bit2_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the phase flop
xm73 bit2_master_keep bit2_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm74 bit2_master_keep clock bit2_master gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm75 bit2_master_keep clock_inverse bit2_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm76 bit2_held clock bit2_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm77 bit2_held clock_inverse bit2_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm78 bit2 bit2_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm79 bit2 bit2_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm80 bit2_slave_keep bit2 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the phase flop
xm81 bit2_slave_keep bit2 gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm82 bit2_slave_keep clock_inverse bit2_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm83 bit2_slave_keep clock bit2_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop

* bit 1
xm84 d1 load next1 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm85 d1 select_inverse next1 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm86 bit2 select_inverse next1 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm87 bit2 load next1 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm88 next1 clock_inverse bit1_master gnd sg13_lv_nmos w=0.4u l=0.13u $ as the phase flop
xm89 next1 clock bit1_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ as the phase flop
xm90 bit1_held bit1_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm91 bit1_held bit1_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm92 bit1_master_keep bit1_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the phase flop
xm93 bit1_master_keep bit1_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm94 bit1_master_keep clock bit1_master gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm95 bit1_master_keep clock_inverse bit1_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm96 bit1_held clock bit1_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm97 bit1_held clock_inverse bit1_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm98 bit1 bit1_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm99 bit1 bit1_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm100 bit1_slave_keep bit1 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the phase flop
xm101 bit1_slave_keep bit1 gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm102 bit1_slave_keep clock_inverse bit1_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm103 bit1_slave_keep clock bit1_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop

* bit 0, out first
xm104 d0 load next0 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm105 d0 select_inverse next0 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm106 bit1 select_inverse next0 gnd sg13_lv_nmos w=0.4u l=0.13u $ pass gate into one flop input
xm107 bit1 load next0 vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ pass gate into one flop input
xm108 next0 clock_inverse bit0_master gnd sg13_lv_nmos w=0.4u l=0.13u $ as the phase flop
xm109 next0 clock bit0_master vdd_lv sg13_lv_pmos w=0.4u l=0.13u $ as the phase flop
xm110 bit0_held bit0_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm111 bit0_held bit0_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm112 bit0_master_keep bit0_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the phase flop
xm113 bit0_master_keep bit0_held gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm114 bit0_master_keep clock bit0_master gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm115 bit0_master_keep clock_inverse bit0_master vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop
xm116 bit0_held clock bit0_slave gnd sg13_lv_nmos w=1u l=0.13u $ as the phase flop
xm117 bit0_held clock_inverse bit0_slave vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm118 q bit0_slave vdd_lv vdd_lv sg13_lv_pmos w=2.8u l=0.13u $ c2e switch and inverter plus route in 40 ps
xm119 q bit0_slave gnd gnd sg13_lv_nmos w=1.4u l=0.13u $ c2e switch and inverter plus route in 40 ps
xm120 bit0_slave_keep q vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=0.13u $ as the phase flop
xm121 bit0_slave_keep q gnd gnd sg13_lv_nmos w=0.15u l=0.13u $ as the phase flop
xm122 bit0_slave_keep clock_inverse bit0_slave gnd sg13_lv_nmos w=0.3u l=0.13u $ as the phase flop
xm123 bit0_slave_keep clock bit0_slave vdd_lv sg13_lv_pmos w=0.3u l=0.13u $ as the phase flop

* input capacitors
xc6 d0 gnd cap_cmim w=2u l=2u $ soaks the miller dip of the driving buffer
xc7 d1 gnd cap_cmim w=2u l=2u $ soaks the miller dip of the driving buffer
xc8 d2 gnd cap_cmim w=2u l=2u $ soaks the miller dip of the driving buffer
xc9 d3 gnd cap_cmim w=2u l=2u $ soaks the miller dip of the driving buffer

* wire loads
xcw1 load gnd cparasitic c=3f
xcw2 load_inverse gnd cparasitic c=3f
xcw3 q gnd cparasitic c=5f
.ends ser4
