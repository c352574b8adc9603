.subckt ser4 d0 d1 d2 d3 clk1g25 clk312 q vdd_lv gnd

* static flops with unclocked keepers and no stacked gates, so no node floats while the
* clocks move

* local clocks
* clock goes through a pass gate with the inverter's delay, so both gates of every flop pass
* gate switch together and their coupling into the held nodes cancels
xm1 clock_inverse clk1g25 vdd_lv vdd_lv sg13_lv_pmos w=3u l=0.13u $ six flops
xm2 clock_inverse clk1g25 gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ six flops
xm3 clock vdd_lv clk1g25 gnd sg13_lv_nmos w=1.5u l=0.13u $ on resistance times the flop gates near the inverter delay
xm4 clock gnd clk1g25 vdd_lv sg13_lv_pmos w=3u l=0.13u $ on resistance times the flop gates near the inverter delay
xm5 divided_inverse clk312 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one flop input and two gates
xm6 divided_inverse clk312 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one flop input and two gates

* load select
* phase is clk312 one clk1g25 cycle late and late_inverse is phase one more cycle late and
* inverted, so both are high only in the clk1g25 cycle before the one in which clk312 falls,
* and the register loads on the rise that ends it. the selects take them directly, so the shift
* path opens one flop delay after that rise.
xm7 divided_inverse clock_inverse phase_master gnd sg13_lv_nmos w=0.8u l=0.13u $ input gate, open while the clock is low
xm8 divided_inverse clock phase_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ input gate, open while the clock is low
xm9 phase_held phase_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ slave gate
xm10 phase_held phase_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ slave gate
xm11 phase_master phase_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ keeper, long so the input gate overrides it
xm12 phase_master phase_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ keeper, long so the input gate overrides it
xm13 phase_held clock phase_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ slave gate, open while the clock is high
xm14 phase_held clock_inverse phase_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ slave gate, open while the clock is high
xm15 phase_inverse phase_slave vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ one flop input, one inverter and three select gates
xm16 phase_inverse phase_slave gnd gnd sg13_lv_nmos w=1u l=0.13u $ one flop input, one inverter and three select gates
xm17 phase_slave phase_inverse vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ keeper, long so the slave gate overrides it
xm18 phase_slave phase_inverse gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ keeper, long so the slave gate overrides it
xm19 phase phase_inverse vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ three select gates
xm20 phase phase_inverse gnd gnd sg13_lv_nmos w=1u l=0.13u $ three select gates
xm21 phase_inverse clock_inverse late_master gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm22 phase_inverse clock late_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm23 late_held late_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm24 late_held late_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm25 late_master late_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm26 late_master late_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm27 late_held clock late_slave gnd sg13_lv_nmos w=1.2u l=0.13u $ wide, the shift path opens from it
xm28 late_held clock_inverse late_slave vdd_lv sg13_lv_pmos w=1.2u l=0.13u $ wide, the shift path opens from it
xm29 late_inverse late_slave vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ one inverter and three select gates
xm30 late_inverse late_slave gnd gnd sg13_lv_nmos w=1u l=0.13u $ one inverter and three select gates
xm31 late_slave late_inverse vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm32 late_slave late_inverse gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm33 late late_inverse vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ three select gates
xm34 late late_inverse gnd gnd sg13_lv_nmos w=1u l=0.13u $ three select gates

* bit 3, no shift input because nothing shifted into it is ever read
xm35 d3 clock_inverse bit3_master gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm36 d3 clock bit3_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm37 bit3_held bit3_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm38 bit3_held bit3_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm39 bit3_master bit3_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm40 bit3_master bit3_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm41 bit3_held clock bit3_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm42 bit3_held clock_inverse bit3_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm43 bit3 bit3_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one select gate
xm44 bit3 bit3_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one select gate
xm45 bit3_slave bit3 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm46 bit3_slave bit3 gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop

* bit 2
xm47 d2 phase word2 gnd sg13_lv_nmos w=1u l=0.13u $ select into one input gate, wide for the shift path at ss_hot
xm48 d2 phase_inverse word2 vdd_lv sg13_lv_pmos w=1u l=0.13u $ select into one input gate, wide for the shift path at ss_hot
xm49 word2 late_inverse next2 gnd sg13_lv_nmos w=1u l=0.13u $ select into one input gate, wide for the shift path at ss_hot
xm50 word2 late next2 vdd_lv sg13_lv_pmos w=1u l=0.13u $ select into one input gate, wide for the shift path at ss_hot
xm51 bit3 phase_inverse next2 gnd sg13_lv_nmos w=1u l=0.13u $ select into one input gate, wide for the shift path at ss_hot
xm52 bit3 phase next2 vdd_lv sg13_lv_pmos w=1u l=0.13u $ select into one input gate, wide for the shift path at ss_hot
xm53 bit3 late next2 gnd sg13_lv_nmos w=1u l=0.13u $ select into one input gate, wide for the shift path at ss_hot
xm54 bit3 late_inverse next2 vdd_lv sg13_lv_pmos w=1u l=0.13u $ select into one input gate, wide for the shift path at ss_hot
xm55 next2 clock_inverse bit2_master gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm56 next2 clock bit2_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm57 bit2_held bit2_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm58 bit2_held bit2_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm59 bit2_master bit2_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm60 bit2_master bit2_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm61 bit2_held clock bit2_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm62 bit2_held clock_inverse bit2_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm63 bit2 bit2_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm64 bit2 bit2_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm65 bit2_slave bit2 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm66 bit2_slave bit2 gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop

* bit 1
xm67 d1 phase word1 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm68 d1 phase_inverse word1 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm69 word1 late_inverse next1 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm70 word1 late next1 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm71 bit2 phase_inverse next1 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm72 bit2 phase next1 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm73 bit2 late next1 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm74 bit2 late_inverse next1 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm75 next1 clock_inverse bit1_master gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm76 next1 clock bit1_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm77 bit1_held bit1_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm78 bit1_held bit1_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm79 bit1_master bit1_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm80 bit1_master bit1_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm81 bit1_held clock bit1_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm82 bit1_held clock_inverse bit1_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm83 bit1 bit1_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm84 bit1 bit1_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm85 bit1_slave bit1 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm86 bit1_slave bit1 gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop

* bit 0, out first
xm87 d0 phase word0 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm88 d0 phase_inverse word0 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm89 word0 late_inverse next0 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm90 word0 late next0 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm91 bit1 phase_inverse next0 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm92 bit1 phase next0 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm93 bit1 late next0 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm94 bit1 late_inverse next0 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm95 next0 clock_inverse bit0_master gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm96 next0 clock bit0_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm97 bit0_held bit0_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm98 bit0_held bit0_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm99 bit0_master bit0_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm100 bit0_master bit0_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm101 bit0_held clock bit0_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ wide, it drives the output inverter's gate on the critical clock to q path
xm102 bit0_held clock_inverse bit0_slave vdd_lv sg13_lv_pmos w=1.6u l=0.13u $ wide, it drives the output inverter's gate on the critical clock to q path
xm103 q bit0_slave vdd_lv vdd_lv sg13_lv_pmos w=3u l=0.13u $ c2e switch and inverter plus route, about 15 fF in 30 ps
xm104 q bit0_slave gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ c2e switch and inverter plus route, about 15 fF in 30 ps
xm105 bit0_slave q vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm106 bit0_slave q gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop

* wire loads
xcw1 clock_inverse gnd cparasitic c=3f
xcw2 clock gnd cparasitic c=3f
xcw3 phase gnd cparasitic c=3f
xcw4 phase_inverse gnd cparasitic c=3f
xcw5 late gnd cparasitic c=3f
xcw6 late_inverse gnd cparasitic c=3f
xcw7 phase_master gnd cparasitic c=1f
xcw8 phase_held gnd cparasitic c=1f
xcw9 phase_slave gnd cparasitic c=1f
xcw10 late_master gnd cparasitic c=1f
xcw11 late_held gnd cparasitic c=1f
xcw12 late_slave gnd cparasitic c=1f
xcw13 bit3_master gnd cparasitic c=1f
xcw14 bit3_held gnd cparasitic c=1f
xcw15 bit3_slave gnd cparasitic c=1f
xcw16 bit2_master gnd cparasitic c=1f
xcw17 bit2_held gnd cparasitic c=1f
xcw18 bit2_slave gnd cparasitic c=1f
xcw19 bit1_master gnd cparasitic c=1f
xcw20 bit1_held gnd cparasitic c=1f
xcw21 bit1_slave gnd cparasitic c=1f
xcw22 bit0_master gnd cparasitic c=1f
xcw23 bit0_held gnd cparasitic c=1f
xcw24 bit0_slave gnd cparasitic c=1f
xcw25 next2 gnd cparasitic c=1f
xcw26 next1 gnd cparasitic c=1f
xcw27 next0 gnd cparasitic c=1f
xcw28 word2 gnd cparasitic c=1f
xcw29 word1 gnd cparasitic c=1f
xcw30 word0 gnd cparasitic c=1f
xcw31 q gnd cparasitic c=5f
.ends ser4
