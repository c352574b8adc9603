.subckt cml_driver dmain_p dmain_n dtap_p dtap_n tap0 tap1 tap2 tap3 idle txp txn vgn vcas vdd vdd_lv gnd
* Every tail and sink gate sits on vgn directly. Switching a tail gate through an lv pass gate
* left the 1.4 pF of main tail gates charging for tens of ns at ss_cold, so codes and idle switch
* series devices in low-voltage branches instead.

* input followers
xq_follow_mp vdd dmain_p follow_mp gnd npn13G2 Nx=1
* 0.5 mA drives one predriver base
xq_follow_mn vdd dmain_n follow_mn gnd npn13G2 Nx=1
* matches xq_follow_mp
xq_follow_tp vdd dtap_p follow_tp gnd npn13G2 Nx=1
* matches xq_follow_mp
xq_follow_tn vdd dtap_n follow_tn gnd npn13G2 Nx=1
* matches xq_follow_mp
xr_follow_mp follow_mp sink_mp gnd rppd w=1u l=5.1u
* 1.4 kohm drops 0.7 V so the sink stays under 1.32 V at 2.625 V and 105 C
xr_follow_mn follow_mn sink_mn gnd rppd w=1u l=5.1u
* matches xr_follow_mp
xr_follow_tp follow_tp sink_tp gnd rppd w=1u l=5.1u
* matches xr_follow_mp
xr_follow_tn follow_tn sink_tn gnd rppd w=1u l=5.1u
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
xm_pre_main pre_main vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=10
* ten units, 2.5 mA; two vbe below vdd the node stays between 0.45 and 1.2 V
xr_pre_mp shift_main pre_mp gnd rppd w=4u l=0.96u
* 80 ohm, 0.2 V of swing at 2.5 mA, which keeps the emitter dip at the crossing small
xr_pre_mn shift_main pre_mn gnd rppd w=4u l=0.96u
* matches xr_pre_mp
xr_shift_main vdd shift_main gnd rppd w=4u l=2.81u
* 200 ohm carries the whole tail and sets the high level to vdd - 0.5 V, for vce margin at ff_cold

* tap predriver
xq_pre_tp pre_tn follow_tp pre_tap gnd npn13G2 Nx=1
* 1 mA into the smaller tap pair
xq_pre_tn pre_tp follow_tn pre_tap gnd npn13G2 Nx=1
* matches xq_pre_tp
xm_pre_tap pre_tap vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA
xr_pre_tp shift_tap pre_tp gnd rppd w=2u l=1.27u
* 200 ohm, 0.2 V at 1 mA
xr_pre_tn shift_tap pre_tn gnd rppd w=2u l=1.27u
* matches xr_pre_tp
xr_shift_tap vdd shift_tap gnd rppd w=2u l=3.58u
* 500 ohm sets the same high level as the main predriver

* main pair
xq_main_p txn pre_mp emit_main gnd npn13G2 Nx=10
* 1.2 mA a finger; the lower density lifts the emitter, so vce stays under 1.6 V at ff_cold
xq_main_n txp pre_mn emit_main gnd npn13G2 Nx=10
* matches xq_main_p
xq_neutral_mp txp pre_mp pre_mp gnd npn13G2 Nx=10
* never conducts; its base-collector capacitance cancels what xq_main_p couples onto the pads
xq_neutral_mn txn pre_mn pre_mn gnd npn13G2 Nx=10
* matches xq_neutral_mp
xr_drop_main emit_main tail_main gnd rppd w=10u l=1.17u
* 37.5 ohm drops 0.45 V, so the tail stays under 1.32 V while idle and over 0.45 V at ss_cold
xm_main tail_main vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=48
* 48 units, 12 mA

* main dump
xq_dump_main_a vdd dump emit_main gnd npn13G2 Nx=10
* twice the main pair, so it takes the tail while idle at a smaller base step
xq_dump_main_b vdd dump emit_main gnd npn13G2 Nx=10
* matches xq_dump_main_a

* post-cursor segments
* Each tap bit is its own pair with a tail that never switches, so its emitter never rises
* the way an unbiased tail would. A bit that is off, or any bit while idle, flows to vdd
* through its dump, whose base sits 0.28 V over the predriver high level.
xq_tap0_p txp pre_tp emit_tap0 gnd npn13G2 Nx=1
* 0.3 mA
xq_tap0_n txn pre_tn emit_tap0 gnd npn13G2 Nx=1
* matches xq_tap0_p
xq_dump_tap0 vdd dump_tap0 emit_tap0 gnd npn13G2 Nx=1
* same size as the pair
xr_drop_tap0 emit_tap0 tail_tap0 gnd rppd w=0.5u l=2.94u
* 1.67 kohm drops 0.5 V, as every segment does
xm_tap0 tail_tap0 vgn gnd gnd sg13_lv_nmos w=6u l=0.5u m=1
* 6 um over a unit gives the 0.3 mA step

xq_tap1_p txp pre_tp emit_tap1 gnd npn13G2 Nx=1
* 0.6 mA
xq_tap1_n txn pre_tn emit_tap1 gnd npn13G2 Nx=1
* matches xq_tap1_p
xq_dump_tap1 vdd dump_tap1 emit_tap1 gnd npn13G2 Nx=1
* same size as the pair
xr_drop_tap1 emit_tap1 tail_tap1 gnd rppd w=1u l=2.94u
* 833 ohm
xm_tap1 tail_tap1 vgn gnd gnd sg13_lv_nmos w=6u l=0.5u m=2
* 0.6 mA

xq_tap2_p txp pre_tp emit_tap2 gnd npn13G2 Nx=2
* 1.2 mA, 0.6 mA a finger as in the bit above
xq_tap2_n txn pre_tn emit_tap2 gnd npn13G2 Nx=2
* matches xq_tap2_p
xq_dump_tap2 vdd dump_tap2 emit_tap2 gnd npn13G2 Nx=2
* same size as the pair
xr_drop_tap2 emit_tap2 tail_tap2 gnd rppd w=2u l=2.94u
* 417 ohm
xm_tap2 tail_tap2 vgn gnd gnd sg13_lv_nmos w=6u l=0.5u m=4
* 1.2 mA

xq_tap3_p txp pre_tp emit_tap3 gnd npn13G2 Nx=4
* 2.4 mA, 0.6 mA a finger
xq_tap3_n txn pre_tn emit_tap3 gnd npn13G2 Nx=4
* matches xq_tap3_p
xq_dump_tap3 vdd dump_tap3 emit_tap3 gnd npn13G2 Nx=4
* same size as the pair
xr_drop_tap3 emit_tap3 tail_tap3 gnd rppd w=4u l=2.94u
* 208 ohm
xm_tap3 tail_tap3 vgn gnd gnd sg13_lv_nmos w=6u l=0.5u m=8
* 2.4 mA

* tap neutralisation, one device a side for the eight tap fingers
xq_neutral_tp txn pre_tp pre_tp gnd npn13G2 Nx=8
* never conducts, as xq_neutral_mp
xq_neutral_tn txp pre_tn pre_tn gnd npn13G2 Nx=8
* matches xq_neutral_tp

* dump bases
* Each dump base hangs from vdd on a resistor. A small sink always runs, and a larger one
* joins while the driver is active (and the bit is set), which drops the base 0.9 V below vdd.
xr_dump_top vdd dump_base gnd rppd w=0.5u l=16.1u
* 0.66 vdd on the sink bases keeps vbc under 0.3 V at ss_cold and vce under 1.6 V at 105 C
xr_dump_bottom dump_base gnd gnd rppd w=0.5u l=31.5u
* 16.5 kohm

xr_dump vdd dump gnd rppd w=2u l=3.96u
* 550 ohm, low because the main dump base current flows through it
xq_dump_sink dump dump_base dump_emit gnd npn13G2 Nx=2
* keeps the sinks under 1.32 V while the dump node sits near vdd
xm_dump_idle dump_emit vgn gnd gnd sg13_lv_nmos w=8u l=0.5u m=1
* 1.6 units, 0.22 V
xn_dump_on dump_emit active dump_switch gnd sg13_lv_nmos w=8u l=0.13u
* series switch
xm_dump_on dump_switch vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=5
* five more units, 0.9 V

xr_dump_tap0 vdd dump_tap0 gnd rppd w=1u l=8.19u
* 2.2 kohm, 0.22 V at 0.4 units and 0.88 V at 1.6
xq_sink_tap0 dump_tap0 dump_base sink_tap0 gnd npn13G2 Nx=1
* as xq_dump_sink
xm_idle_tap0 sink_tap0 vgn gnd gnd sg13_lv_nmos w=2u l=0.5u
* 0.4 units
xn_on_tap0 sink_tap0 active series_tap0 gnd sg13_lv_nmos w=4u l=0.13u
* series switches, bit and active
xn_bit_tap0 series_tap0 tap0 switch_tap0 gnd sg13_lv_nmos w=4u l=0.13u
xm_on_tap0 switch_tap0 vgn gnd gnd sg13_lv_nmos w=6u l=0.5u
* 1.2 units

xr_dump_tap1 vdd dump_tap1 gnd rppd w=1u l=8.19u
* 2.2 kohm, 0.22 V at 0.4 units and 0.88 V at 1.6
xq_sink_tap1 dump_tap1 dump_base sink_tap1 gnd npn13G2 Nx=1
* as xq_dump_sink
xm_idle_tap1 sink_tap1 vgn gnd gnd sg13_lv_nmos w=2u l=0.5u
* 0.4 units
xn_on_tap1 sink_tap1 active series_tap1 gnd sg13_lv_nmos w=4u l=0.13u
* series switches, bit and active
xn_bit_tap1 series_tap1 tap1 switch_tap1 gnd sg13_lv_nmos w=4u l=0.13u
xm_on_tap1 switch_tap1 vgn gnd gnd sg13_lv_nmos w=6u l=0.5u
* 1.2 units

xr_dump_tap2 vdd dump_tap2 gnd rppd w=1u l=8.19u
* 2.2 kohm, 0.22 V at 0.4 units and 0.88 V at 1.6
xq_sink_tap2 dump_tap2 dump_base sink_tap2 gnd npn13G2 Nx=1
* as xq_dump_sink
xm_idle_tap2 sink_tap2 vgn gnd gnd sg13_lv_nmos w=2u l=0.5u
* 0.4 units
xn_on_tap2 sink_tap2 active series_tap2 gnd sg13_lv_nmos w=4u l=0.13u
* series switches, bit and active
xn_bit_tap2 series_tap2 tap2 switch_tap2 gnd sg13_lv_nmos w=4u l=0.13u
xm_on_tap2 switch_tap2 vgn gnd gnd sg13_lv_nmos w=6u l=0.5u
* 1.2 units

xr_dump_tap3 vdd dump_tap3 gnd rppd w=1u l=8.19u
* 2.2 kohm, 0.22 V at 0.4 units and 0.88 V at 1.6
xq_sink_tap3 dump_tap3 dump_base sink_tap3 gnd npn13G2 Nx=1
* as xq_dump_sink
xm_idle_tap3 sink_tap3 vgn gnd gnd sg13_lv_nmos w=2u l=0.5u
* 0.4 units
xn_on_tap3 sink_tap3 active series_tap3 gnd sg13_lv_nmos w=4u l=0.13u
* series switches, bit and active
xn_bit_tap3 series_tap3 tap3 switch_tap3 gnd sg13_lv_nmos w=4u l=0.13u
xm_on_tap3 switch_tap3 vgn gnd gnd sg13_lv_nmos w=6u l=0.5u
* 1.2 units

* idle inverter
xp_idle active_drive idle vdd_lv vdd_lv sg13_lv_pmos w=4u l=0.13u
* strong enough that the ramp below sets the release time at ss_cold
xn_idle active_drive idle gnd gnd sg13_lv_nmos w=2u l=0.13u
* as xp_idle
xr_active active_drive active gnd rppd w=0.5u l=3.58u
* 2 kohm and 0.1 pF ramp the sinks over about 0.4 ns. A fast release lets the emitters fall
* before the pads do, which puts 1.65 V across the pair and dumps at ff_cold.
xc_active active gnd cap_cmim w=8.2u l=8.2u
* also absorbs the charge that the series switches inject when a code changes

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

* wire loads
xc_follow_mp follow_mp gnd cparasitic c=3f
xc_follow_mn follow_mn gnd cparasitic c=3f
xc_follow_tp follow_tp gnd cparasitic c=3f
xc_follow_tn follow_tn gnd cparasitic c=3f
xc_pre_mp pre_mp gnd cparasitic c=8f
xc_pre_mn pre_mn gnd cparasitic c=8f
xc_pre_tp pre_tp gnd cparasitic c=5f
xc_pre_tn pre_tn gnd cparasitic c=5f
xc_emit_main emit_main gnd cparasitic c=10f
xc_emit_tap0 emit_tap0 gnd cparasitic c=3f
xc_emit_tap1 emit_tap1 gnd cparasitic c=3f
xc_emit_tap2 emit_tap2 gnd cparasitic c=3f
xc_emit_tap3 emit_tap3 gnd cparasitic c=3f
xc_dump dump gnd cparasitic c=5f
.ends cml_driver
