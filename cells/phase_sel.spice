.subckt phase_sel q_p q_n qm_p qm_n phase0 phase1 ck_p ck_n vgn vcas vdd vdd_lv gnd

* code 0 passes qm, 1 passes q, 2 and 3 the same phases inverted, so every code step moves the
* output a quarter period later. Every divider output sees one coupling cap into two bases
* whichever code is set, so the divider stays balanced and each phase passes with the same delay.

* coupling
xc1 q_p q_base_p cap_cmim w=7u l=7u $ 75 fF, as the cml2cmos input, about 85% of the swing reaches the bases
xc2 q_n q_base_n cap_cmim w=7u l=7u $ matches xc1
xc3 qm_p qm_base_p cap_cmim w=7u l=7u $ matches xc1
xc4 qm_n qm_base_n cap_cmim w=7u l=7u $ matches xc1
xr1 q_base_p level gnd rhigh w=0.5u l=7u $ 20 kohm, 1.7 ns with the cap, so the bases settle within the bias start-up
xr2 q_base_n level gnd rhigh w=0.5u l=7u $ matches xr1
xr3 qm_base_p level gnd rhigh w=0.5u l=7u $ matches xr1
xr4 qm_base_n level gnd rhigh w=0.5u l=7u $ matches xr1

* base level
* the bases rest 0.15 V under vdd, so a base at its peak stays under 0.3 V above a low collector
xr5 vdd level gnd rppd w=1u l=5.5u $ 1.5 kohm, a sixteenth of the divider
xr6 level gnd gnd rppd w=1u l=86u $ 22 kohm, about 100 uA
xc5 level gnd cap_cmim w=10u l=10u $ holds the level against the base currents

* pairs, each with its own tail
xq1 ck_n qm_base_p emitter0 gnd npn13G2 Nx=1 $ code 0, smallest device loads the divider least
xq2 ck_p qm_base_n emitter0 gnd npn13G2 Nx=1 $ code 0
xq3 ck_n q_base_p emitter1 gnd npn13G2 Nx=1 $ code 1
xq4 ck_p q_base_n emitter1 gnd npn13G2 Nx=1 $ code 1
xq5 ck_p qm_base_p emitter2 gnd npn13G2 Nx=1 $ code 2, crossed collectors invert
xq6 ck_n qm_base_n emitter2 gnd npn13G2 Nx=1 $ code 2
xq7 ck_p q_base_p emitter3 gnd npn13G2 Nx=1 $ code 3, crossed collectors invert
xq8 ck_n q_base_n emitter3 gnd npn13G2 Nx=1 $ code 3

* cascodes and tails
* the emitters sit one vbe under vdd, over the lv limit at ff, so each tail is under a cascode.
* A drop resistor would not do, because an idle pair carries no current and its tail drain would
* follow the emitter to 1.75 V. The cascode holds every tail drain under vcas whatever the code.
xq9 emitter0 vcas tail0 gnd npn13G2 Nx=1 $ as the pair
xq10 emitter1 vcas tail1 gnd npn13G2 Nx=1 $ as the pair
xq11 emitter2 vcas tail2 gnd npn13G2 Nx=1 $ as the pair
xq12 emitter3 vcas tail3 gnd npn13G2 Nx=1 $ as the pair
xm1 tail0 gate0 gnd gnd sg13_lv_nmos w=5u l=0.5u m=2 $ two units, 0.5 mA
xm2 tail1 gate1 gnd gnd sg13_lv_nmos w=5u l=0.5u m=2 $ two units, 0.5 mA
xm3 tail2 gate2 gnd gnd sg13_lv_nmos w=5u l=0.5u m=2 $ two units, 0.5 mA
xm4 tail3 gate3 gnd gnd sg13_lv_nmos w=5u l=0.5u m=2 $ two units, 0.5 mA

* loads
xr7 vdd ck_p gnd rppd w=2u l=3.8u $ 500 ohm, 0.25 V at 0.5 mA
xr8 vdd ck_n gnd rppd w=2u l=3.8u $ matches xr7

* code decode
xm5 phase0_inverse phase0 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ static, minimum
xm6 phase0_inverse phase0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ static, minimum
xm7 phase1_inverse phase1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ static, minimum
xm8 phase1_inverse phase1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ static, minimum
xm9 stack0 phase0 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ nor of phase0 and phase1
xm10 enable0 phase1 stack0 vdd_lv sg13_lv_pmos w=1u l=0.13u $ nor of phase0 and phase1
xm11 enable0 phase0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ nor of phase0 and phase1
xm12 enable0 phase1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ nor of phase0 and phase1
xm13 stack1 phase0_inverse vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as enable0
xm14 enable1 phase1 stack1 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as enable0
xm15 enable1 phase0_inverse gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as enable0
xm16 enable1 phase1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as enable0
xm17 stack2 phase0 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as enable0
xm18 enable2 phase1_inverse stack2 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as enable0
xm19 enable2 phase0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as enable0
xm20 enable2 phase1_inverse gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as enable0
xm21 stack3 phase0_inverse vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ as enable0
xm22 enable3 phase1_inverse stack3 vdd_lv sg13_lv_pmos w=1u l=0.13u $ as enable0
xm23 enable3 phase0_inverse gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as enable0
xm24 enable3 phase1_inverse gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ as enable0
xm25 disable0 enable0 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ static, minimum
xm26 disable0 enable0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ static, minimum
xm27 disable1 enable1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ static, minimum
xm28 disable1 enable1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ static, minimum
xm29 disable2 enable2 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ static, minimum
xm30 disable2 enable2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ static, minimum
xm31 disable3 enable3 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u $ static, minimum
xm32 disable3 enable3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u $ static, minimum

* tail gates
* a tail is turned off at its gate, because its drain sits too high for an lv series switch
xm33 gate0 enable0 vgn gnd sg13_lv_nmos w=1u l=0.13u $ pass gate from vgn
xm34 gate0 disable0 vgn vdd_lv sg13_lv_pmos w=2u l=0.13u $ pass gate from vgn
xm35 gate0 disable0 gnd gnd sg13_lv_nmos w=1u l=0.13u $ grounds the gate
xm36 gate1 enable1 vgn gnd sg13_lv_nmos w=1u l=0.13u $ as gate0
xm37 gate1 disable1 vgn vdd_lv sg13_lv_pmos w=2u l=0.13u $ as gate0
xm38 gate1 disable1 gnd gnd sg13_lv_nmos w=1u l=0.13u $ as gate0
xm39 gate2 enable2 vgn gnd sg13_lv_nmos w=1u l=0.13u $ as gate0
xm40 gate2 disable2 vgn vdd_lv sg13_lv_pmos w=2u l=0.13u $ as gate0
xm41 gate2 disable2 gnd gnd sg13_lv_nmos w=1u l=0.13u $ as gate0
xm42 gate3 enable3 vgn gnd sg13_lv_nmos w=1u l=0.13u $ as gate0
xm43 gate3 disable3 vgn vdd_lv sg13_lv_pmos w=2u l=0.13u $ as gate0
xm44 gate3 disable3 gnd gnd sg13_lv_nmos w=1u l=0.13u $ as gate0

* wire loads
xcw1 q_base_p gnd cparasitic c=2f
xcw2 q_base_n gnd cparasitic c=2f
xcw3 qm_base_p gnd cparasitic c=2f
xcw4 qm_base_n gnd cparasitic c=2f
xcw5 ck_p gnd cparasitic c=5f
xcw6 ck_n gnd cparasitic c=5f
.ends phase_sel
