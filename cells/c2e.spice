.subckt c2e q d_p d_n vgn vcas vdd vdd_lv gnd

* complement
* the true side goes through a pass gate with the inverter's delay, so both switch gates
* cross together and the tail node does not collapse while both switches are off
xm1 inverse q vdd_lv vdd_lv sg13_lv_pmos w=3u l=0.13u $ one switch gate in about 30 ps
xm2 inverse q gnd gnd sg13_lv_nmos w=1.5u l=0.13u $ one switch gate in about 30 ps
xm3 true q vdd_lv gnd sg13_lv_nmos w=1.5u l=0.13u $ on resistance times the switch gate near the inverter delay
xm4 true gnd q vdd_lv sg13_lv_pmos w=3u l=0.13u $ on resistance times the switch gate near the inverter delay

* current switch and tail
xm5 emitter_n true tail gnd sg13_lv_nmos w=8u l=0.13u $ 60 mV drop at 0.5 mA keeps the tail near 0.35 V
xm6 emitter_p inverse tail gnd sg13_lv_nmos w=8u l=0.13u $ 60 mV drop at 0.5 mA keeps the tail near 0.35 V
xm7 tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=2 $ two units, 0.5 mA

* keep-alive
* a few uA hold the off cascode's emitter near its on level instead of floating 0.4 V higher,
* which shortens the turn-on and gives the operating point a defined off side
xr1 emitter_n gnd gnd rhigh w=0.5u l=34u $ 100 kohm, about 5 uA
xr2 emitter_p gnd gnd rhigh w=0.5u l=34u $ 100 kohm, about 5 uA

* cascodes
* a single cascode from vcas would see about 2 V, over the 1.6 V vce limit, so a second npn
* sits above it with its base near vdd - 0.2 V. that keeps vbc of both under 0.3 V at ss_cold.
xq1 lower_n vcas emitter_n gnd npn13G2 Nx=1 $ minimum device, 0.5 mA is ample at 1.25 Gb/s
xq2 lower_p vcas emitter_p gnd npn13G2 Nx=1 $ minimum device, 0.5 mA is ample at 1.25 Gb/s
xq3 d_n upper lower_n gnd npn13G2 Nx=1 $ as the lower cascode
xq4 d_p upper lower_p gnd npn13G2 Nx=1 $ as the lower cascode

* upper cascode base
xr3 vdd upper gnd rhigh w=0.5u l=2.2u $ 0.2 V at 30 uA
xr4 upper gnd gnd rhigh w=0.5u l=26u $ 30 uA, same material so the ratio holds
xc1 upper vdd cap_cmim w=7u l=7u $ holds the base while the base current moves sides

* loads
xr5 vdd d_p gnd rppd w=2u l=4.6u $ 0.3 V at 0.5 mA
xr6 vdd d_n gnd rppd w=2u l=4.6u $ 0.3 V at 0.5 mA

* wire loads
xcw1 q gnd cparasitic c=3f
xcw2 true gnd cparasitic c=2f
xcw3 inverse gnd cparasitic c=2f
xcw4 d_p gnd cparasitic c=10f
xcw5 d_n gnd cparasitic c=10f
.ends c2e
