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
* inverted, so load is high for the clk1g25 cycle before the one in which clk312 falls. it
* changes a flop delay after a clk1g25 rise whatever the cdiv4 delay, well before the masters
* open, and stays high over the rise that loads the register.
xm7 divided_inverse clock_inverse phase_master gnd sg13_lv_nmos w=0.8u l=0.13u $ input gate, open while the clock is low
xm8 divided_inverse clock phase_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ input gate, open while the clock is low
xm9 phase_held phase_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ slave gate
xm10 phase_held phase_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ slave gate
xm11 phase_master phase_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ keeper, long so the input gate overrides it
xm12 phase_master phase_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ keeper, long so the input gate overrides it
xm13 phase_held clock phase_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ slave gate, open while the clock is high
xm14 phase_held clock_inverse phase_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ slave gate, open while the clock is high
xm15 phase_inverse phase_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one flop input, one inverter and one select gate
xm16 phase_inverse phase_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one flop input, one inverter and one select gate
xm17 phase_slave phase_inverse vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ keeper, long so the slave gate overrides it
xm18 phase_slave phase_inverse gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ keeper, long so the slave gate overrides it
xm19 phase phase_inverse vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one select gate and a pull-down
xm20 phase phase_inverse gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one select gate and a pull-down
* the load fall starts at late_inverse, and at ss_hot it must reach the selects within about
* 400 ps of the clock rise, so that path is sized up
xm21 phase_inverse clock_inverse late_master gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm22 phase_inverse clock late_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm23 late_held late_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm24 late_held late_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm25 late_master late_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm26 late_master late_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm27 late_held clock late_slave gnd sg13_lv_nmos w=1.2u l=0.13u $ wide, on the load path
xm28 late_held clock_inverse late_slave vdd_lv sg13_lv_pmos w=1.2u l=0.13u $ wide, on the load path
xm29 late_inverse late_slave vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ one wide select gate
xm30 late_inverse late_slave gnd gnd sg13_lv_nmos w=1u l=0.13u $ one wide select gate
xm31 late_slave late_inverse vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm32 late_slave late_inverse gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm33 late_inverse phase selecting gnd sg13_lv_nmos w=1.2u l=0.13u $ passes late_inverse while phase is high
xm34 late_inverse phase_inverse selecting vdd_lv sg13_lv_pmos w=1.2u l=0.13u $ passes late_inverse while phase is high
xm35 selecting phase_inverse gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ holds selecting low while phase is low
xm36 load_inverse selecting vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ three select gates and the load inverter, fan-out near three
xm37 load_inverse selecting gnd gnd sg13_lv_nmos w=1u l=0.13u $ three select gates and the load inverter, fan-out near three
xm38 load load_inverse vdd_lv vdd_lv sg13_lv_pmos w=3u l=0.13u $ three select gates
xm39 load load_inverse gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ three select gates

* bit 3, no shift input because nothing shifted into it is ever read
xm40 d3 clock_inverse bit3_master gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm41 d3 clock bit3_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm42 bit3_held bit3_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm43 bit3_held bit3_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm44 bit3_master bit3_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm45 bit3_master bit3_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm46 bit3_held clock bit3_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm47 bit3_held clock_inverse bit3_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm48 bit3 bit3_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ one select gate
xm49 bit3 bit3_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ one select gate
xm50 bit3_slave bit3 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm51 bit3_slave bit3 gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop

* bit 2
xm52 d2 load next2 gnd sg13_lv_nmos w=1u l=0.13u $ select into one input gate, wide because the shift path has half a cycle at ss_hot
xm53 d2 load_inverse next2 vdd_lv sg13_lv_pmos w=1u l=0.13u $ select into one input gate, wide because the shift path has half a cycle at ss_hot
xm54 bit3 load_inverse next2 gnd sg13_lv_nmos w=1u l=0.13u $ select into one input gate, wide because the shift path has half a cycle at ss_hot
xm55 bit3 load next2 vdd_lv sg13_lv_pmos w=1u l=0.13u $ select into one input gate, wide because the shift path has half a cycle at ss_hot
xm56 next2 clock_inverse bit2_master gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm57 next2 clock bit2_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm58 bit2_held bit2_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm59 bit2_held bit2_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm60 bit2_master bit2_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm61 bit2_master bit2_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm62 bit2_held clock bit2_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm63 bit2_held clock_inverse bit2_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm64 bit2 bit2_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm65 bit2 bit2_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm66 bit2_slave bit2 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm67 bit2_slave bit2 gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop

* bit 1
xm68 d1 load next1 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm69 d1 load_inverse next1 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm70 bit2 load_inverse next1 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm71 bit2 load next1 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm72 next1 clock_inverse bit1_master gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm73 next1 clock bit1_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm74 bit1_held bit1_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm75 bit1_held bit1_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm76 bit1_master bit1_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm77 bit1_master bit1_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm78 bit1_held clock bit1_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm79 bit1_held clock_inverse bit1_slave vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm80 bit1 bit1_slave vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 3
xm81 bit1 bit1_slave gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as bit 3
xm82 bit1_slave bit1 vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm83 bit1_slave bit1 gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop

* bit 0, out first
xm84 d0 load next0 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm85 d0 load_inverse next0 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm86 bit1 load_inverse next0 gnd sg13_lv_nmos w=1u l=0.13u $ as bit 2
xm87 bit1 load next0 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as bit 2
xm88 next0 clock_inverse bit0_master gnd sg13_lv_nmos w=0.8u l=0.13u $ as the phase flop
xm89 next0 clock bit0_master vdd_lv sg13_lv_pmos w=0.8u l=0.13u $ as the phase flop
xm90 bit0_held bit0_master vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as the phase flop
xm91 bit0_held bit0_master gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as the phase flop
xm92 bit0_master bit0_held vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm93 bit0_master bit0_held gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop
xm94 bit0_held clock bit0_slave gnd sg13_lv_nmos w=0.8u l=0.13u $ wide, it drives the output inverter's gate on the critical clock to q path
xm95 bit0_held clock_inverse bit0_slave vdd_lv sg13_lv_pmos w=1.6u l=0.13u $ wide, it drives the output inverter's gate on the critical clock to q path
xm96 q bit0_slave vdd_lv vdd_lv sg13_lv_pmos w=3u l=0.13u $ c2e switch and inverter plus route, about 15 fF in 30 ps
xm97 q bit0_slave gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ c2e switch and inverter plus route, about 15 fF in 30 ps
xm98 bit0_slave q vdd_lv vdd_lv sg13_lv_pmos w=0.15u l=1.5u $ as the phase flop
xm99 bit0_slave q gnd gnd sg13_lv_nmos w=0.15u l=1.5u $ as the phase flop

* wire loads
xcw1 clock_inverse gnd cparasitic c=3f
xcw2 clock gnd cparasitic c=3f
xcw3 load gnd cparasitic c=3f
xcw4 load_inverse gnd cparasitic c=3f
xcw5 selecting gnd cparasitic c=1f
xcw6 phase_master gnd cparasitic c=1f
xcw7 phase_held gnd cparasitic c=1f
xcw8 phase_slave gnd cparasitic c=1f
xcw9 late_master gnd cparasitic c=1f
xcw10 late_held gnd cparasitic c=1f
xcw11 late_slave gnd cparasitic c=1f
xcw12 bit3_master gnd cparasitic c=1f
xcw13 bit3_held gnd cparasitic c=1f
xcw14 bit3_slave gnd cparasitic c=1f
xcw15 bit2_master gnd cparasitic c=1f
xcw16 bit2_held gnd cparasitic c=1f
xcw17 bit2_slave gnd cparasitic c=1f
xcw18 bit1_master gnd cparasitic c=1f
xcw19 bit1_held gnd cparasitic c=1f
xcw20 bit1_slave gnd cparasitic c=1f
xcw21 bit0_master gnd cparasitic c=1f
xcw22 bit0_held gnd cparasitic c=1f
xcw23 bit0_slave gnd cparasitic c=1f
xcw24 next2 gnd cparasitic c=1f
xcw25 next1 gnd cparasitic c=1f
xcw26 next0 gnd cparasitic c=1f
xcw27 q gnd cparasitic c=5f
.ends ser4
