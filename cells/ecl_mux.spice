.subckt ecl_mux a_p a_n b_p b_n s_p s_n y_p y_n vgn vdd gnd

* loads
xrl_p vdd y_p gnd rppd w=1u l=3.05u
* 850 ohm, as in the latch
xrl_n vdd y_n gnd rppd w=1u l=3.05u
* matches xrl_p

* input pairs
xqa_p y_n a_p upper_a gnd npn13G2 Nx=1
* 250 uA is plenty for 5 Gb/s, smallest device loads the driver least
xqa_n y_p a_n upper_a gnd npn13G2 Nx=1
* matches xqa_p
xqb_p y_n b_p upper_b gnd npn13G2 Nx=1
* matches xqa_p
xqb_n y_p b_n upper_b gnd npn13G2 Nx=1
* matches xqa_p

* select pair
xqs_p upper_a sf_p tail gnd npn13G2 Nx=1
* carries the whole 250 uA tail
xqs_n upper_b sf_n tail gnd npn13G2 Nx=1
* matches xqs_p
xmt tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=1
* one unit, 250 uA

* select followers
xqf_p vdd s_p sf_p gnd npn13G2 Nx=1
* drives one base, 50 uA as in the latch
xqf_n vdd s_n sf_n gnd npn13G2 Nx=1
* matches xqf_p
xrf_p sf_p gnd gnd rppd w=0.5u l=59u
* 30 kohm, about 50 uA at 1.6 V; a resistor because an lv sink would see 1.7 V at ff
xrf_n sf_n gnd gnd rppd w=0.5u l=59u
* matches xrf_p

* wire loads
xc_yp y_p gnd cparasitic c=4f
xc_yn y_n gnd cparasitic c=4f
xc_fp sf_p gnd cparasitic c=2f
xc_fn sf_n gnd cparasitic c=2f
xc_a upper_a gnd cparasitic c=1f
xc_b upper_b gnd cparasitic c=1f
.ends ecl_mux
