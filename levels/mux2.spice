.subckt mux2 a_p a_n b_p b_n ck_p ck_n y_p y_n vgn vdd gnd

* both inputs are taken on the ck rise. y sends a while ck is low and b while ck is high,
* so each input is passed while its own latch holds and y changes on every ck edge

* a path, master-slave
xa_master a_p a_n ck_n ck_p a_master_p a_master_n vgn vdd gnd ecl_latch
xa_slave a_master_p a_master_n ck_p ck_n a_slave_p a_slave_n vgn vdd gnd ecl_latch

* b path, master-slave-master
xb_master b_p b_n ck_n ck_p b_master_p b_master_n vgn vdd gnd ecl_latch
xb_slave b_master_p b_master_n ck_p ck_n b_slave_p b_slave_n vgn vdd gnd ecl_latch
xb_delay b_slave_p b_slave_n ck_n ck_p b_delay_p b_delay_n vgn vdd gnd ecl_latch

* select
xselect a_slave_p a_slave_n b_delay_p b_delay_n ck_n ck_p y_p y_n vgn vdd gnd ecl_mux

* wire loads
xc_amp a_master_p gnd cparasitic c=3f
xc_amn a_master_n gnd cparasitic c=3f
xc_asp a_slave_p gnd cparasitic c=3f
xc_asn a_slave_n gnd cparasitic c=3f
xc_bmp b_master_p gnd cparasitic c=3f
xc_bmn b_master_n gnd cparasitic c=3f
xc_bsp b_slave_p gnd cparasitic c=3f
xc_bsn b_slave_n gnd cparasitic c=3f
xc_bdp b_delay_p gnd cparasitic c=3f
xc_bdn b_delay_n gnd cparasitic c=3f
xc_ckp ck_p gnd cparasitic c=5f
xc_ckn ck_n gnd cparasitic c=5f
.ends mux2
