* the inputs are taken on the ck_p rise, so ck_p goes on ck2g5_n: stage 1 changes a divider
* and a mux delay after the ck2g5 rise, and the ck2g5 fall lands mid-bit
.subckt stage2 m0_p m0_n m1_p m1_n m2_p m2_n m3_p m3_n ck_p ck_n n0_p n0_n n1_p n1_n vgn vdd gnd

xmux0 m0_p m0_n m2_p m2_n ck_p ck_n n0_p n0_n vgn vdd gnd mux2
xmux1 m1_p m1_n m3_p m3_n ck_p ck_n n1_p n1_n vgn vdd gnd mux2

* clock route and outputs to the final stage
xc_ckp ck_p gnd cparasitic c=20f
xc_ckn ck_n gnd cparasitic c=20f
xc_n0p n0_p gnd cparasitic c=15f
xc_n0n n0_n gnd cparasitic c=15f
xc_n1p n1_p gnd cparasitic c=15f
xc_n1n n1_n gnd cparasitic c=15f
.ends stage2
