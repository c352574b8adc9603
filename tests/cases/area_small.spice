* two blocks of three differential pairs each
.subckt pair inp inn outp outn tail vgn vdd gnd
xq1 outn inp tail gnd npn13G2 Nx=2
xq2 outp inn tail gnd npn13G2 Nx=2
xr1 vdd outn gnd rppd w=0.5u l=10u b=1
xr2 vdd outp gnd rppd w=0.5e-6 l=1e-5 b=1
xm1 tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u ng=2 m=2
xc1 outp outn cparasitic c=5f
.ends pair

.subckt block in out vgn vdd vdd_lv gnd
x1 in in out out tail vgn vdd gnd pair
x2 in in out out tail vgn vdd gnd pair m=2
xp1 out in vdd_lv vdd_lv sg13_lv_pmos w = 2u l = 0.13u $ wide pull-up
+ ng=1
xc1 out gnd cap_cmim w=5u l=5u
.ends block

x1 a b vgn vdd vdd_lv gnd block
X2 a b vgn vdd vdd_lv gnd BLOCK
.end
