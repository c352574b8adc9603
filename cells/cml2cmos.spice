.subckt cml2cmos ck1g25_p ck1g25_n clk1g25 vdd vdd_lv gnd

* coupling
* the caps keep the 2.2 to 2.5 V collector level off every lv gate. vdd is not used, because
* no level stage is needed on the 2.5 V side.
xc1 ck1g25_p gate_p cap_cmim w=7u l=7u $ 75 fF, about 85% of the swing reaches the gate
xc2 ck1g25_n gate_n cap_cmim w=7u l=7u $ 75 fF, about 85% of the swing reaches the gate

* self-biased inverters
xm1 first_p gate_p vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ trip point near mid-rail
xm2 first_p gate_p gnd gnd sg13_lv_nmos w=1u l=0.13u $ trip point near mid-rail
xm3 first_n gate_n vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u $ trip point near mid-rail
xm4 first_n gate_n gnd gnd sg13_lv_nmos w=1u l=0.13u $ trip point near mid-rail
xr1 first_p gate_p gnd rhigh w=0.5u l=14u $ 40 kohm, corner with the cap near 50 MHz
xr2 first_n gate_n gnd rhigh w=0.5u l=14u $ 40 kohm, corner with the cap near 50 MHz

* second gain stage
xm5 second_p first_p vdd_lv vdd_lv sg13_lv_pmos w=3u l=0.13u $ drives the buffer in about 30 ps
xm6 second_p first_p gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ drives the buffer in about 30 ps
xm7 second_n first_n vdd_lv vdd_lv sg13_lv_pmos w=3u l=0.13u $ matches the p side
xm8 second_n first_n gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ matches the p side

* cross-coupled keepers
xm9 second_p second_n vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u $ weak, squares duty without latching
xm10 second_p second_n gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ weak, squares duty without latching
xm11 second_n second_p vdd_lv vdd_lv sg13_lv_pmos w=0.6u l=0.13u $ weak, squares duty without latching
xm12 second_n second_p gnd gnd sg13_lv_nmos w=0.3u l=0.13u $ weak, squares duty without latching

* buffer tree
xm13 drive second_p vdd_lv vdd_lv sg13_lv_pmos w=10u l=0.13u $ fan-out near four
xm14 drive second_p gnd gnd sg13_lv_nmos w=4u l=0.13u $ fan-out near four
xm15 drive_dummy second_n vdd_lv vdd_lv sg13_lv_pmos w=10u l=0.13u $ same load on the n side
xm16 drive_dummy second_n gnd gnd sg13_lv_nmos w=4u l=0.13u $ same load on the n side
xm17 clk1g25 drive vdd_lv vdd_lv sg13_lv_pmos w=40u l=0.13u $ 450 fF of clock pins and route, rise equal to fall
xm18 clk1g25 drive gnd gnd sg13_lv_nmos w=12u l=0.13u $ 450 fF of clock pins and route in 90 ps

* wire loads
xcw1 gate_p gnd cparasitic c=2f
xcw2 gate_n gnd cparasitic c=2f
xcw3 drive gnd cparasitic c=5f
xcw4 drive_dummy gnd cparasitic c=5f
xcw5 clk1g25 gnd cparasitic c=60f
.ends cml2cmos
