.subckt cml_driver dmain_p dmain_n dtap_p dtap_n tap0 tap1 tap2 tap3 idle txp txn vgn vcas vdd vdd_lv gnd
* dmain and dtap come at collector level; the followers and predrivers below set the output pair bases to about vdd - 0.65 V high

* input followers
xq_follow_mp vdd dmain_p follow_mp gnd npn13G2 Nx=1
* 0.5 mA drives one predriver base
xq_follow_mn vdd dmain_n follow_mn gnd npn13G2 Nx=1
* matches xq_follow_mp
xq_follow_tp vdd dtap_p follow_tp gnd npn13G2 Nx=1
* matches xq_follow_mp
xq_follow_tn vdd dtap_n follow_tn gnd npn13G2 Nx=1
* matches xq_follow_mp
xr_follow_mp follow_mp sink_mp gnd rppd w=1u l=4.4u
* 1.2 kohm drops 0.6 V so the sink below stays under 1.32 V at ff_cold
xr_follow_mn follow_mn sink_mn gnd rppd w=1u l=4.4u
* matches xr_follow_mp
xr_follow_tp follow_tp sink_tp gnd rppd w=1u l=4.4u
* matches xr_follow_mp
xr_follow_tn follow_tn sink_tn gnd rppd w=1u l=4.4u
* matches xr_follow_mp
xm_follow_mp sink_mp vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=2
* two units, 0.5 mA
xm_follow_mn sink_mn vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=2
* matches xm_follow_mp
xm_follow_tp sink_tp vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=2
* matches xm_follow_mp
xm_follow_tn sink_tn vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=2
* matches xm_follow_mp

* main predriver
xq_pre_mp pre_mn follow_mp pre_main gnd npn13G2 Nx=2
* 1.25 mA a finger keeps ft high into the main pair bases
xq_pre_mn pre_mp follow_mn pre_main gnd npn13G2 Nx=2
* matches xq_pre_mp
xm_pre_main pre_main gate_on gnd gnd sg13_lv_nmos w=5u l=0.5u m=10
* ten units, 2.5 mA; plain tail because the followers keep the emitters under 0.9 V
xr_pre_mp shift_main pre_mp gnd rppd w=4u l=1.47u
* 112 ohm gives 0.28 V of swing at 2.5 mA
xr_pre_mn shift_main pre_mn gnd rppd w=4u l=1.47u
* matches xr_pre_mp
xr_shift_main vdd shift_main gnd rppd w=4u l=3.74u
* 260 ohm carries the whole tail and sets the high level to vdd - 0.65 V

* tap predriver
xq_pre_tp pre_tn follow_tp pre_tap gnd npn13G2 Nx=1
* 1 mA into the smaller tap pair
xq_pre_tn pre_tp follow_tn pre_tap gnd npn13G2 Nx=1
* matches xq_pre_tp
xm_pre_tap pre_tap gate_on gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA
xr_pre_tp shift_tap pre_tp gnd rppd w=2u l=1.9u
* 280 ohm gives 0.28 V at 1 mA
xr_pre_tn shift_tap pre_tn gnd rppd w=2u l=1.9u
* matches xr_pre_tp
xr_shift_tap vdd shift_tap gnd rppd w=2u l=4.74u
* 650 ohm sets the same high level as the main predriver

* idle shift
* While idle the predriver tails are off and these sinks pull both predriver outputs to about vdd - 0.85 V.
* Otherwise the unbiased output pair emitters float above the lv limit at ff_cold.
xq_idle_main shift_main vcas idle_main gnd npn13G2 Nx=2
* cascode keeps the sink under 1.32 V while the shift node sits near vdd
xm_idle_main idle_main gate_idle gnd gnd sg13_lv_nmos w=5u l=0.5u m=13
* 3.25 mA through 260 ohm
xq_idle_tap shift_tap vcas idle_tap gnd npn13G2 Nx=1
* cascode as for the main predriver
xm_idle_tap idle_tap gate_idle gnd gnd sg13_lv_nmos w=5u l=0.5u m=5
* 1.25 mA through 650 ohm

* main pair
xq_main_p txn pre_mp tail_main gnd npn13G2 Nx=6
* 2 mA a finger at 12 mA, near peak ft
xq_main_n txp pre_mn tail_main gnd npn13G2 Nx=6
* matches xq_main_p
xm_main tail_main gate_on gnd gnd sg13_lv_nmos w=5u l=0.5u m=48
* 48 units, 12 mA

* post-cursor pair, crossed to subtract
xq_tap_p txp pre_tp tail_tap gnd npn13G2 Nx=2
* 2.25 mA a finger at the top code
xq_tap_n txn pre_tn tail_tap gnd npn13G2 Nx=2
* matches xq_tap_p
xm_tap0 tail_tap gate_tap0 gnd gnd sg13_lv_nmos w=6u l=0.5u m=1
* 6 um over a unit gives the 0.3 mA step
xm_tap1 tail_tap gate_tap1 gnd gnd sg13_lv_nmos w=6u l=0.5u m=2
* 0.6 mA
xm_tap2 tail_tap gate_tap2 gnd gnd sg13_lv_nmos w=6u l=0.5u m=4
* 1.2 mA
xm_tap3 tail_tap gate_tap3 gnd gnd sg13_lv_nmos w=6u l=0.5u m=8
* 2.4 mA
xm_keep tail_tap gate_on gnd gnd sg13_lv_nmos w=2u l=3u m=1
* about 20 uA holds the tail node under 1.32 V at tap code 0

* pads
xr_load_p vdd txp gnd rppd w=10u l=1.66u
* 50 ohm, wide for 16.5 mA
xr_load_n vdd txn gnd rppd w=10u l=1.66u
* matches xr_load_p
xd_up_p vdd txp gnd diodevdd_2kv
* pad esd
xd_down_p vdd txp gnd diodevss_2kv
* pad esd
xd_up_n vdd txn gnd diodevdd_2kv
* pad esd
xd_down_n vdd txn gnd diodevss_2kv
* pad esd
xc_pad_p txp gnd cparasitic c=128f
* pad metal and route, brings the pad to about 200 fF
xc_pad_n txn gnd cparasitic c=128f
* matches xc_pad_p

* idle and tap gates
xp_idle active idle vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter, static code
xn_idle active idle gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_on vgn active gate_on gnd sg13_lv_nmos w=1u l=0.13u
* pass gate onto the tail gates
xp_on vgn idle gate_on vdd_lv sg13_lv_pmos w=2u l=0.13u
* pmos half passes vgn at ss_cold
xn_on_off gate_on idle gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the tail gates while idle
xn_idle_on vgn idle gate_idle gnd sg13_lv_nmos w=1u l=0.13u
* pass gate onto the idle sinks
xp_idle_on vgn active gate_idle vdd_lv sg13_lv_pmos w=2u l=0.13u
* pmos half of the pass gate
xn_idle_off gate_idle active gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the idle sinks in operation

xp_tap0 tap0_off tap0 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter
xn_tap0 tap0_off tap0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_tap0_on gate_on tap0 gate_tap0 gnd sg13_lv_nmos w=1u l=0.13u
* pass gate
xp_tap0_on gate_on tap0_off gate_tap0 vdd_lv sg13_lv_pmos w=2u l=0.13u
* pass gate
xn_tap0_off gate_tap0 tap0_off gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the bit
xp_tap1 tap1_off tap1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter
xn_tap1 tap1_off tap1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_tap1_on gate_on tap1 gate_tap1 gnd sg13_lv_nmos w=1u l=0.13u
* pass gate
xp_tap1_on gate_on tap1_off gate_tap1 vdd_lv sg13_lv_pmos w=2u l=0.13u
* pass gate
xn_tap1_off gate_tap1 tap1_off gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the bit
xp_tap2 tap2_off tap2 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter
xn_tap2 tap2_off tap2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_tap2_on gate_on tap2 gate_tap2 gnd sg13_lv_nmos w=1u l=0.13u
* pass gate
xp_tap2_on gate_on tap2_off gate_tap2 vdd_lv sg13_lv_pmos w=2u l=0.13u
* pass gate
xn_tap2_off gate_tap2 tap2_off gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the bit
xp_tap3 tap3_off tap3 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter
xn_tap3 tap3_off tap3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_tap3_on gate_on tap3 gate_tap3 gnd sg13_lv_nmos w=1u l=0.13u
* pass gate
xp_tap3_on gate_on tap3_off gate_tap3 vdd_lv sg13_lv_pmos w=2u l=0.13u
* pass gate
xn_tap3_off gate_tap3 tap3_off gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the bit

* wire loads
xc_follow_mp follow_mp gnd cparasitic c=3f
xc_follow_mn follow_mn gnd cparasitic c=3f
xc_follow_tp follow_tp gnd cparasitic c=3f
xc_follow_tn follow_tn gnd cparasitic c=3f
xc_pre_mp pre_mp gnd cparasitic c=8f
xc_pre_mn pre_mn gnd cparasitic c=8f
xc_pre_tp pre_tp gnd cparasitic c=5f
xc_pre_tn pre_tn gnd cparasitic c=5f
xc_tail_main tail_main gnd cparasitic c=10f
xc_tail_tap tail_tap gnd cparasitic c=5f
.ends cml_driver
