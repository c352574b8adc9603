.subckt bias vgn vcas bias_ok vdd vdd_lv gnd

* vbe over r core
xq1 x1 y gnd gnd npn13G2 Nx=2
* 100 uA keeps vce of q1 under 1.5 v cold
xr1c x x1 gnd rppd w=1u l=11u
xq2 z x y gnd npn13G2 Nx=2
* vbe/r sets 250 uA, tracks rppd
xr1 y gnd gnd rppd w=1u l=11.5u
* start-up, keeps the loop off its zero-current state
xrs vdd x gnd rppd w=0.5u l=80u
* compensates the x node
xcx x gnd cap_cmim w=20u l=20u

* pmos mirror
* wide so that z stays close to vdd
xp1 z z vdd vdd sg13_lv_pmos w=20u l=1u m=4
xp0 x z vdd vdd sg13_lv_pmos w=20u l=1u m=2
xp2 g2 z vdd vdd sg13_lv_pmos w=20u l=1u m=8
xp3 g3 z vdd vdd sg13_lv_pmos w=20u l=1u m=12

* vgn
* level shift keeps p2 inside 1.32 v
xq4 g2 g2 vgn gnd npn13G2 Nx=2
* two units at 500 uA
xm1 vgn vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=2
* decoupling for the tail gates of the lane
xcgn1 vgn gnd cap_cmim w=60u l=60u
xcgn2 vgn gnd cap_cmim w=60u l=60u

* vcas
* drop keeps p3 inside 1.32 v at ff_cold
xrd g3 vcas gnd rppd w=2u l=3u
* matches the density of a cascode over one unit
xq5 vcas vcas t gnd npn13G2 Nx=2
xrt t gnd gnd rppd w=2u l=4u
xcas vcas gnd cap_cmim w=50u l=50u

* bias_ok
* one fifth of a unit against a weak pull-up
xmok k vgn gnd gnd sg13_lv_nmos w=1u l=0.5u
xpok k gnd vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=4u
xpinv bias_ok k vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
xninv bias_ok k gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xcok bias_ok gnd cparasitic c=5f
.ends bias
