* the lanes are taken on the ck_p rise, so ck_p goes on ck1g25_p when the c2e outputs
* change about a quarter period after the ck1g25 rise
.subckt stage1 l0_p l0_n l1_p l1_n l2_p l2_n l3_p l3_n l4_p l4_n l5_p l5_n l6_p l6_n l7_p l7_n
+ s_p s_n ck_p ck_n m0_p m0_n m1_p m1_n m2_p m2_n m3_p m3_n so_p so_n vgn vdd gnd

* mux i takes lanes i and i + 4
xmux0 l0_p l0_n l4_p l4_n ck_p ck_n m0_p m0_n vgn vdd gnd mux2
xmux1 l1_p l1_n l5_p l5_n ck_p ck_n m1_p m1_n vgn vdd gnd mux2
xmux2 l2_p l2_n l6_p l6_n ck_p ck_n m2_p m2_n vgn vdd gnd mux2
xmux3 l3_p l3_n l7_p l7_n ck_p ck_n m3_p m3_n vgn vdd gnd mux2

* strobe lane retimed on the same rise as the data
xstrobe_master s_p s_n ck_n ck_p strobe_master_p strobe_master_n vgn vdd gnd ecl_latch
xstrobe_slave strobe_master_p strobe_master_n ck_p ck_n so_p so_n vgn vdd gnd ecl_latch

* clock route and outputs to stage 2
xc_ckp ck_p gnd cparasitic c=30f
xc_ckn ck_n gnd cparasitic c=30f
xc_smp strobe_master_p gnd cparasitic c=3f
xc_smn strobe_master_n gnd cparasitic c=3f
xc_m0p m0_p gnd cparasitic c=15f
xc_m0n m0_n gnd cparasitic c=15f
xc_m1p m1_p gnd cparasitic c=15f
xc_m1n m1_n gnd cparasitic c=15f
xc_m2p m2_p gnd cparasitic c=15f
xc_m2n m2_n gnd cparasitic c=15f
xc_m3p m3_p gnd cparasitic c=15f
xc_m3n m3_n gnd cparasitic c=15f
xc_sop so_p gnd cparasitic c=20f
xc_son so_n gnd cparasitic c=20f
.ends stage1
