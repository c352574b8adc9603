.subckt ecl_latch d_p d_n ck_p ck_n q_p q_n vgn vdd gnd

* loads
xrl_p vdd q_p gnd rppd w=1u l=3.05u
* 850 ohm, about 215 mV at 250 uA. The swing is the vbc of the regeneration pair and of the
* next upper pair, so it leaves room for edge overshoot under 0.3 V.
xrl_n vdd q_n gnd rppd w=1u l=3.05u
* matches xrl_p

* data pair
xqd_p q_n d_p data gnd npn13G2 Nx=1
* 250 uA is plenty for 2.5 Gb/s, smallest device loads the driver least
xqd_n q_p d_n data gnd npn13G2 Nx=1
* matches xqd_p

* regeneration pair
xqh_p q_n q_p hold gnd npn13G2 Nx=1
* smallest device keeps the output load low
xqh_n q_p q_n hold gnd npn13G2 Nx=1
* matches xqh_p

* clock pair
xqc_p data ckf_p tail gnd npn13G2 Nx=1
* carries the whole 250 uA tail
xqc_n hold ckf_n tail gnd npn13G2 Nx=1
* matches xqc_p
xmt tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=1
* one unit, 250 uA

* clock followers
xqf_p vdd ck_p ckf_p gnd npn13G2 Nx=1
* drives one base, 50 uA slews it in about 30 ps, well inside a 2.5 GHz half period
xqf_n vdd ck_n ckf_n gnd npn13G2 Nx=1
* matches xqf_p
xrf_p ckf_p gnd gnd rppd w=0.5u l=59u
* 30 kohm, about 50 uA at 1.6 V; a resistor because an lv sink would see 1.7 V at ff
xrf_n ckf_n gnd gnd rppd w=0.5u l=59u
* matches xrf_p

* wire loads
xc_qp q_p gnd cparasitic c=4f
xc_qn q_n gnd cparasitic c=4f
xc_fp ckf_p gnd cparasitic c=2f
xc_fn ckf_n gnd cparasitic c=2f
xc_data data gnd cparasitic c=1f
xc_hold hold gnd cparasitic c=1f
.ends ecl_latch
