.subckt cml2cmos ck1g25_p ck1g25_n clk1g25 vdd vdd_lv gnd

* coupling
* the caps keep the cml level off every lv gate. vdd is not used, because no level stage is
* needed on the 2.5 V side.
xc1 ck1g25_p gate_p cap_cmim w=7u l=7u $ 75 fF, about 75% of the swing reaches the gate
xc2 ck1g25_n gate_n cap_cmim w=7u l=7u $ 75 fF, about 75% of the swing reaches the gate

* self-biased inverters
xm1 first_p gate_p vdd_lv vdd_lv sg13_lv_pmos w=6u l=0.13u $ wide, so ss_cold current near the trip point still slews the next gate
xm2 first_p gate_p gnd gnd sg13_lv_nmos w=3u l=0.13u $ wide, so ss_cold current near the trip point still slews the next gate
xm3 first_n gate_n vdd_lv vdd_lv sg13_lv_pmos w=6u l=0.13u $ matches the p side
xm4 first_n gate_n gnd gnd sg13_lv_nmos w=3u l=0.13u $ matches the p side
xr1 first_p gate_p gnd rhigh w=0.5u l=5.6u $ 16 kohm: the power-up kick through the cap settles by 5 ns at ss_cold, a ck1g25 period ahead of 20 kohm
xr2 first_n gate_n gnd rhigh w=0.5u l=5.6u $ matches the p side

* second gain stage
xm5 second_p first_p vdd_lv vdd_lv sg13_lv_pmos w=6u l=0.13u $ fan-out of one, the first stage has little swing at ss
xm6 second_p first_p gnd gnd sg13_lv_nmos w=3u l=0.13u $ fan-out of one, the first stage has little swing at ss
xm7 second_n first_n vdd_lv vdd_lv sg13_lv_pmos w=6u l=0.13u $ matches the p side
xm8 second_n first_n gnd gnd sg13_lv_nmos w=3u l=0.13u $ matches the p side

* buffer tree
xm9 drive second_p vdd_lv vdd_lv sg13_lv_pmos w=14u l=0.13u $ fan-out near three into the last stage
xm10 drive second_p gnd gnd sg13_lv_nmos w=7u l=0.13u $ fan-out near three into the last stage
xm11 drive_dummy second_n vdd_lv vdd_lv sg13_lv_pmos w=14u l=0.13u $ same load on the n side
xm12 drive_dummy second_n gnd gnd sg13_lv_nmos w=7u l=0.13u $ same load on the n side
xm13 clk1g25 drive vdd_lv vdd_lv sg13_lv_pmos w=48u l=0.13u $ about 250 fF of clock pins and route
xm14 clk1g25 drive gnd gnd sg13_lv_nmos w=24u l=0.13u $ half the pmos, so both edges are near equal and the duty holds at ss

* wire loads
xcw1 gate_p gnd cparasitic c=2f
xcw2 gate_n gnd cparasitic c=2f
xcw3 drive gnd cparasitic c=5f
xcw4 drive_dummy gnd cparasitic c=5f
xcw5 clk1g25 gnd cparasitic c=60f
.ends cml2cmos
