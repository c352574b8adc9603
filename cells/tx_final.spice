.subckt tx_final ck5in_p ck5in_n a_p a_n b_p b_n duty0 duty1 duty2 duty3 duty4 duty5 duty6 dmain_p dmain_n dtap_p dtap_n ck5_p ck5_n vgn vcas vdd vdd_lv gnd
* dmain and dtap are at collector level, vdd high and vdd - 0.23 V low; cml_driver makes its own predriver level

* clock termination
xr_term_p ck5in_p centre gnd rppd w=10u l=1.66u
* 50 ohm to the decoupled centre
xr_term_n ck5in_n centre gnd rppd w=10u l=1.66u
* matches xr_term_p
xc_centre centre gnd cap_cmim w=20u l=20u
* 0.6 pF holds the centre at 5 GHz
xr_centre_top vdd centre gnd rppd w=1u l=4.36u
* 1.2 kohm over 8.8 kohm puts the centre at 0.88 vdd, about vdd - 0.3 V
xr_centre_bottom centre gnd gnd rppd w=1u l=33.6u
* 8.8 kohm, 0.25 mA in the divider

* first stage with the duty dac
xq_in_p first_n ck5in_p emitter_p gnd npn13G2 Nx=4
* 1.7 mA a side at code 0; four emitters cut the thermal resistance, because the code moves dac current from
* one side to the other and at Nx=1 the heating that follows moved even minus odd by 0.5 ps after 11 ns
xq_in_n first_p ck5in_n emitter_n gnd npn13G2 Nx=4
* matches xq_in_p
xr_degenerate emitter_p emitter_n gnd rppd w=2u l=2.05u
* 300 ohm keeps the stage linear over the sine, so an offset current moves the crossings
* The emitters follow the input down to about 0.93 V at ss_cold, below what a vcas cascode tolerates,
* so each tail sits under a resistor that drops 0.3 to 0.5 V instead.
xr_drop_p emitter_p tail_in_p gnd rppd w=2u l=2.28u
* 330 ohm keeps the sink under 1.3 V at ff_cold
xr_drop_n emitter_n tail_in_n gnd rppd w=2u l=2.28u
* matches xr_drop_p
xm_in_p tail_in_p vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA; at an end code the light side carries this alone, and with three units its
* tail node rose to 1.37 V at ff, 105 C and 2.625 V
xm_in_n tail_in_n vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* matches xm_in_p
xr_first_p vdd first_p gnd rppd w=4u l=1.35u
* 105 ohm; at the end codes the heavy side carries nearly the whole 3.33 mA of the stage at the
* clock's peak, and at 134 ohm the input pair reached 0.300 V of vbc at code -64
xr_first_n vdd first_n gnd rppd w=4u l=1.35u
* matches xr_first_p

* duty dac reference
* The dac units get their own gate voltage from a diode of the same units, fed a fixed share
* of the tail units, so their current tracks the tails at every corner. Units mirrored straight
* from vgn at another length drifted 13% against the tails over the corners.
* vdac settles from power-up with the diode's transconductance against the gates of the 128 units
* that are always on. With 12 diode units that took 6 ns, and the duty probes of the lane saw it.
xm_dac_unit dac_mirror vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=6
* 6 tail units, 1.5 mA
xp_dac_diode dac_mirror dac_mirror vdd_lv vdd_lv sg13_lv_pmos w=4u l=0.5u m=48
* one to one mirror from vdd_lv, wide so that the unit above keeps 0.35 V at ss_cold
xp_dac_copy vdac dac_mirror vdd_lv vdd_lv sg13_lv_pmos w=4u l=0.5u m=48
* 1.5 mA into the dac diode
xm_dac_diode vdac vdac gnd gnd sg13_lv_nmos w=2u l=2u m=144
* 144 units, about 10 uA a unit, with as much transconductance for each gate it drives as 96 had for 94
xc_dac vdac gnd cap_cmim w=10u l=10u
* 0.15 pF holds vdac against the gate kick of a code change

* duty dac
* Every bit steers its current between the two first-stage tails by switching the gates,
* because the tail nodes sit too high for an lv series switch. The sign bit steers the other way.
xm_duty0_p tail_in_p gate_duty0_p gnd gnd sg13_lv_nmos w=2u l=2u m=1
* one unit a side
xm_duty0_n tail_in_n gate_duty0_n gnd gnd sg13_lv_nmos w=2u l=2u m=1
* matches the p side
xp_duty0 duty0_off duty0 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter, static code
xn_duty0 duty0_off duty0 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_duty0_p_on vdac duty0 gate_duty0_p gnd sg13_lv_nmos w=1u l=0.13u m=1
* pass gate, one for each unit, so every bit's gates follow vdac equally fast
xp_duty0_p_on vdac duty0_off gate_duty0_p vdd_lv sg13_lv_pmos w=2u l=0.13u m=1
* pmos half passes vdac at ss_cold
xn_duty0_p_off gate_duty0_p duty0_off gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xn_duty0_n_on vdac duty0_off gate_duty0_n gnd sg13_lv_nmos w=1u l=0.13u m=1
* pass gate
xp_duty0_n_on vdac duty0 gate_duty0_n vdd_lv sg13_lv_pmos w=2u l=0.13u m=1
* pmos half passes vdac at ss_cold
xn_duty0_n_off gate_duty0_n duty0 gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xm_duty1_p tail_in_p gate_duty1_p gnd gnd sg13_lv_nmos w=2u l=2u m=2
* 2 steps
xm_duty1_n tail_in_n gate_duty1_n gnd gnd sg13_lv_nmos w=2u l=2u m=2
* matches the p side
xp_duty1 duty1_off duty1 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter, static code
xn_duty1 duty1_off duty1 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_duty1_p_on vdac duty1 gate_duty1_p gnd sg13_lv_nmos w=1u l=0.13u m=2
* pass gate
xp_duty1_p_on vdac duty1_off gate_duty1_p vdd_lv sg13_lv_pmos w=2u l=0.13u m=2
* pmos half passes vdac at ss_cold
xn_duty1_p_off gate_duty1_p duty1_off gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xn_duty1_n_on vdac duty1_off gate_duty1_n gnd sg13_lv_nmos w=1u l=0.13u m=2
* pass gate
xp_duty1_n_on vdac duty1 gate_duty1_n vdd_lv sg13_lv_pmos w=2u l=0.13u m=2
* pmos half passes vdac at ss_cold
xn_duty1_n_off gate_duty1_n duty1 gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xm_duty2_p tail_in_p gate_duty2_p gnd gnd sg13_lv_nmos w=2u l=2u m=4
* 4 steps
xm_duty2_n tail_in_n gate_duty2_n gnd gnd sg13_lv_nmos w=2u l=2u m=4
* matches the p side
xp_duty2 duty2_off duty2 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter, static code
xn_duty2 duty2_off duty2 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_duty2_p_on vdac duty2 gate_duty2_p gnd sg13_lv_nmos w=1u l=0.13u m=4
* pass gate
xp_duty2_p_on vdac duty2_off gate_duty2_p vdd_lv sg13_lv_pmos w=2u l=0.13u m=4
* pmos half passes vdac at ss_cold
xn_duty2_p_off gate_duty2_p duty2_off gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xn_duty2_n_on vdac duty2_off gate_duty2_n gnd sg13_lv_nmos w=1u l=0.13u m=4
* pass gate
xp_duty2_n_on vdac duty2 gate_duty2_n vdd_lv sg13_lv_pmos w=2u l=0.13u m=4
* pmos half passes vdac at ss_cold
xn_duty2_n_off gate_duty2_n duty2 gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xm_duty3_p tail_in_p gate_duty3_p gnd gnd sg13_lv_nmos w=2u l=2u m=8
* 8 steps
xm_duty3_n tail_in_n gate_duty3_n gnd gnd sg13_lv_nmos w=2u l=2u m=8
* matches the p side
xp_duty3 duty3_off duty3 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter, static code
xn_duty3 duty3_off duty3 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_duty3_p_on vdac duty3 gate_duty3_p gnd sg13_lv_nmos w=1u l=0.13u m=8
* pass gate
xp_duty3_p_on vdac duty3_off gate_duty3_p vdd_lv sg13_lv_pmos w=2u l=0.13u m=8
* pmos half passes vdac at ss_cold
xn_duty3_p_off gate_duty3_p duty3_off gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xn_duty3_n_on vdac duty3_off gate_duty3_n gnd sg13_lv_nmos w=1u l=0.13u m=8
* pass gate
xp_duty3_n_on vdac duty3 gate_duty3_n vdd_lv sg13_lv_pmos w=2u l=0.13u m=8
* pmos half passes vdac at ss_cold
xn_duty3_n_off gate_duty3_n duty3 gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xm_duty4_p tail_in_p gate_duty4_p gnd gnd sg13_lv_nmos w=2u l=2u m=16
* 16 steps
xm_duty4_n tail_in_n gate_duty4_n gnd gnd sg13_lv_nmos w=2u l=2u m=16
* matches the p side
xp_duty4 duty4_off duty4 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter, static code
xn_duty4 duty4_off duty4 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_duty4_p_on vdac duty4 gate_duty4_p gnd sg13_lv_nmos w=1u l=0.13u m=16
* pass gate
xp_duty4_p_on vdac duty4_off gate_duty4_p vdd_lv sg13_lv_pmos w=2u l=0.13u m=16
* pmos half passes vdac at ss_cold
xn_duty4_p_off gate_duty4_p duty4_off gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xn_duty4_n_on vdac duty4_off gate_duty4_n gnd sg13_lv_nmos w=1u l=0.13u m=16
* pass gate
xp_duty4_n_on vdac duty4 gate_duty4_n vdd_lv sg13_lv_pmos w=2u l=0.13u m=16
* pmos half passes vdac at ss_cold
xn_duty4_n_off gate_duty4_n duty4 gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xm_duty5_p tail_in_p gate_duty5_p gnd gnd sg13_lv_nmos w=2u l=2u m=32
* 32 steps
xm_duty5_n tail_in_n gate_duty5_n gnd gnd sg13_lv_nmos w=2u l=2u m=32
* matches the p side
xp_duty5 duty5_off duty5 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter, static code
xn_duty5 duty5_off duty5 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_duty5_p_on vdac duty5 gate_duty5_p gnd sg13_lv_nmos w=1u l=0.13u m=32
* pass gate
xp_duty5_p_on vdac duty5_off gate_duty5_p vdd_lv sg13_lv_pmos w=2u l=0.13u m=32
* pmos half passes vdac at ss_cold
xn_duty5_p_off gate_duty5_p duty5_off gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xn_duty5_n_on vdac duty5_off gate_duty5_n gnd sg13_lv_nmos w=1u l=0.13u m=32
* pass gate
xp_duty5_n_on vdac duty5 gate_duty5_n vdd_lv sg13_lv_pmos w=2u l=0.13u m=32
* pmos half passes vdac at ss_cold
xn_duty5_n_off gate_duty5_n duty5 gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xm_duty6_p tail_in_p gate_duty6_p gnd gnd sg13_lv_nmos w=2u l=2u m=64
* sign bit, 64 units a side
xm_duty6_n tail_in_n gate_duty6_n gnd gnd sg13_lv_nmos w=2u l=2u m=64
* matches the p side
xp_duty6 duty6_off duty6 vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
* minimum inverter, static code
xn_duty6 duty6_off duty6 gnd gnd sg13_lv_nmos w=0.5u l=0.13u
* minimum inverter
xn_duty6_p_on vdac duty6_off gate_duty6_p gnd sg13_lv_nmos w=1u l=0.13u m=64
* pass gate
xp_duty6_p_on vdac duty6 gate_duty6_p vdd_lv sg13_lv_pmos w=2u l=0.13u m=64
* pmos half passes vdac at ss_cold
xn_duty6_p_off gate_duty6_p duty6 gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xn_duty6_n_on vdac duty6 gate_duty6_n gnd sg13_lv_nmos w=1u l=0.13u m=64
* pass gate
xp_duty6_n_on vdac duty6_off gate_duty6_n vdd_lv sg13_lv_pmos w=2u l=0.13u m=64
* pmos half passes vdac at ss_cold
xn_duty6_n_off gate_duty6_n duty6_off gnd gnd sg13_lv_nmos w=1u l=0.13u
* grounds the gate
xm_duty_balance tail_in_n vdac gnd gnd sg13_lv_nmos w=2u l=2u m=1
* the bits put one unit more on the p side than on the n side, and this one evens them at code 0

* second stage
xq_buffer_p ck5_n first_p buffer gnd npn13G2 Nx=1
* 2 mA, near peak ft
xq_buffer_n ck5_p first_n buffer gnd npn13G2 Nx=1
* matches xq_buffer_p
xq_buffer_cascode buffer vcas buffer_tail gnd npn13G2 Nx=1
* inputs at collector level keep the emitters over 1.2 V, enough for a vcas cascode
xm_buffer buffer_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=8
* eight units, 2 mA
xr_ck5_p vdd ck5_p gnd rppd w=4u l=1.66u
* 125 ohm, 0.25 V at 2 mA
xr_ck5_n vdd ck5_n gnd rppd w=4u l=1.66u
* matches xr_ck5_p
xc_ck5_p ck5_p gnd cparasitic c=30f
* route to the first divider and the strobes
xc_ck5_n ck5_n gnd cparasitic c=30f
* matches xc_ck5_p

* clock followers for the latch and mux clock pairs
xq_clock_p vdd ck5_p clock_p gnd npn13G2 Nx=1
* 1.5 mA drives nine clock bases
xq_clock_n vdd ck5_n clock_n gnd npn13G2 Nx=1
* matches xq_clock_p
xr_clock_p clock_p clock_sink_p gnd rppd w=2u l=2.82u
* 400 ohm drops 0.6 V so the sink stays under 1.32 V at ff_cold
xr_clock_n clock_n clock_sink_n gnd rppd w=2u l=2.82u
* matches xr_clock_p
xm_clock_p clock_sink_p vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=6
* six units, 1.5 mA
xm_clock_n clock_sink_n vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=6
* matches xm_clock_p

* a: master, slave, then half a period later for the tap
xq_a_master_dp a_master_n a_p a_master_data gnd npn13G2 Nx=1
* 1 mA, smallest device for the least load
xq_a_master_dn a_master_p a_n a_master_data gnd npn13G2 Nx=1
* matches xq_a_master_dp
xq_a_master_hp a_master_n a_master_p a_master_hold gnd npn13G2 Nx=1
* regeneration pair, same size
xq_a_master_hn a_master_p a_master_n a_master_hold gnd npn13G2 Nx=1
* matches xq_a_master_hp
xq_a_master_cp a_master_data clock_n a_master_tail gnd npn13G2 Nx=1
* clock pair carries the whole tail
xq_a_master_cn a_master_hold clock_p a_master_tail gnd npn13G2 Nx=1
* matches xq_a_master_cp
xm_a_master a_master_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA; the clock followers keep the node under 0.9 V
xr_a_master_p vdd a_master_p gnd rppd w=2u l=1.2u
* 190 ohm, 0.23 V at the 1.2 mA that four units carry at this drain voltage;
* at 0.28 V the edges overshoot past 0.3 V of vbc
xr_a_master_n vdd a_master_n gnd rppd w=2u l=1.2u
* matches xr_a_master_p

* a slave
xq_a_slave_dp a_slave_n a_master_p a_slave_data gnd npn13G2 Nx=1
* as in a_master
xq_a_slave_dn a_slave_p a_master_n a_slave_data gnd npn13G2 Nx=1
* matches xq_a_slave_dp
xq_a_slave_hp a_slave_n a_slave_p a_slave_hold gnd npn13G2 Nx=1
* as in a_master
xq_a_slave_hn a_slave_p a_slave_n a_slave_hold gnd npn13G2 Nx=1
* matches xq_a_slave_hp
xq_a_slave_cp a_slave_data clock_p a_slave_tail gnd npn13G2 Nx=1
* as in a_master
xq_a_slave_cn a_slave_hold clock_n a_slave_tail gnd npn13G2 Nx=1
* matches xq_a_slave_cp
xm_a_slave a_slave_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA
xr_a_slave_p vdd a_slave_p gnd rppd w=2u l=1.2u
* 190 ohm, 0.23 V
xr_a_slave_n vdd a_slave_n gnd rppd w=2u l=1.2u
* matches xr_a_slave_p

* a for the tap
xq_a_late_dp a_late_n a_slave_p a_late_data gnd npn13G2 Nx=1
* as in a_master
xq_a_late_dn a_late_p a_slave_n a_late_data gnd npn13G2 Nx=1
* matches xq_a_late_dp
xq_a_late_hp a_late_n a_late_p a_late_hold gnd npn13G2 Nx=1
* as in a_master
xq_a_late_hn a_late_p a_late_n a_late_hold gnd npn13G2 Nx=1
* matches xq_a_late_hp
xq_a_late_cp a_late_data clock_n a_late_tail gnd npn13G2 Nx=1
* as in a_master
xq_a_late_cn a_late_hold clock_p a_late_tail gnd npn13G2 Nx=1
* matches xq_a_late_cp
xm_a_late a_late_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA
xr_a_late_p vdd a_late_p gnd rppd w=2u l=1.2u
* 190 ohm, 0.23 V
xr_a_late_n vdd a_late_n gnd rppd w=2u l=1.2u
* matches xr_a_late_p

* b: master, slave, master, then half a period later for the tap
xq_b_master_dp b_master_n b_p b_master_data gnd npn13G2 Nx=1
* as in a_master
xq_b_master_dn b_master_p b_n b_master_data gnd npn13G2 Nx=1
* matches xq_b_master_dp
xq_b_master_hp b_master_n b_master_p b_master_hold gnd npn13G2 Nx=1
* as in a_master
xq_b_master_hn b_master_p b_master_n b_master_hold gnd npn13G2 Nx=1
* matches xq_b_master_hp
xq_b_master_cp b_master_data clock_n b_master_tail gnd npn13G2 Nx=1
* as in a_master
xq_b_master_cn b_master_hold clock_p b_master_tail gnd npn13G2 Nx=1
* matches xq_b_master_cp
xm_b_master b_master_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA
xr_b_master_p vdd b_master_p gnd rppd w=2u l=1.2u
* 190 ohm, 0.23 V
xr_b_master_n vdd b_master_n gnd rppd w=2u l=1.2u
* matches xr_b_master_p

* b slave
xq_b_slave_dp b_slave_n b_master_p b_slave_data gnd npn13G2 Nx=1
* as in a_master
xq_b_slave_dn b_slave_p b_master_n b_slave_data gnd npn13G2 Nx=1
* matches xq_b_slave_dp
xq_b_slave_hp b_slave_n b_slave_p b_slave_hold gnd npn13G2 Nx=1
* as in a_master
xq_b_slave_hn b_slave_p b_slave_n b_slave_hold gnd npn13G2 Nx=1
* matches xq_b_slave_hp
xq_b_slave_cp b_slave_data clock_p b_slave_tail gnd npn13G2 Nx=1
* as in a_master
xq_b_slave_cn b_slave_hold clock_n b_slave_tail gnd npn13G2 Nx=1
* matches xq_b_slave_cp
xm_b_slave b_slave_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA
xr_b_slave_p vdd b_slave_p gnd rppd w=2u l=1.2u
* 190 ohm, 0.23 V
xr_b_slave_n vdd b_slave_n gnd rppd w=2u l=1.2u
* matches xr_b_slave_p

* b second master
xq_b_retimed_dp b_retimed_n b_slave_p b_retimed_data gnd npn13G2 Nx=1
* as in a_master
xq_b_retimed_dn b_retimed_p b_slave_n b_retimed_data gnd npn13G2 Nx=1
* matches xq_b_retimed_dp
xq_b_retimed_hp b_retimed_n b_retimed_p b_retimed_hold gnd npn13G2 Nx=1
* as in a_master
xq_b_retimed_hn b_retimed_p b_retimed_n b_retimed_hold gnd npn13G2 Nx=1
* matches xq_b_retimed_hp
xq_b_retimed_cp b_retimed_data clock_n b_retimed_tail gnd npn13G2 Nx=1
* as in a_master
xq_b_retimed_cn b_retimed_hold clock_p b_retimed_tail gnd npn13G2 Nx=1
* matches xq_b_retimed_cp
xm_b_retimed b_retimed_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA
xr_b_retimed_p vdd b_retimed_p gnd rppd w=2u l=1.2u
* 190 ohm, 0.23 V
xr_b_retimed_n vdd b_retimed_n gnd rppd w=2u l=1.2u
* matches xr_b_retimed_p

* b for the tap
xq_b_late_dp b_late_n b_retimed_p b_late_data gnd npn13G2 Nx=1
* as in a_master
xq_b_late_dn b_late_p b_retimed_n b_late_data gnd npn13G2 Nx=1
* matches xq_b_late_dp
xq_b_late_hp b_late_n b_late_p b_late_hold gnd npn13G2 Nx=1
* as in a_master
xq_b_late_hn b_late_p b_late_n b_late_hold gnd npn13G2 Nx=1
* matches xq_b_late_hp
xq_b_late_cp b_late_data clock_p b_late_tail gnd npn13G2 Nx=1
* as in a_master
xq_b_late_cn b_late_hold clock_n b_late_tail gnd npn13G2 Nx=1
* matches xq_b_late_cp
xm_b_late b_late_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA
xr_b_late_p vdd b_late_p gnd rppd w=2u l=1.2u
* 190 ohm, 0.23 V
xr_b_late_n vdd b_late_n gnd rppd w=2u l=1.2u
* matches xr_b_late_p

* main mux: a while the clock is low, then b
xq_main_ap dmain_n a_slave_p main_a gnd npn13G2 Nx=1
* 1.5 mA for the route to the driver
xq_main_an dmain_p a_slave_n main_a gnd npn13G2 Nx=1
* matches xq_main_ap
xq_main_bp dmain_n b_retimed_p main_b gnd npn13G2 Nx=1
* matches xq_main_ap
xq_main_bn dmain_p b_retimed_n main_b gnd npn13G2 Nx=1
* matches xq_main_ap
xq_main_ca main_a clock_n main_tail gnd npn13G2 Nx=1
* select pair
xq_main_cb main_b clock_p main_tail gnd npn13G2 Nx=1
* matches xq_main_ca
xm_main main_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=6
* six units, 1.5 mA
xr_main_p vdd dmain_p gnd rppd w=2u l=0.7u
* 127 ohm, 0.23 V at the 1.8 mA that six units carry
xr_main_n vdd dmain_n gnd rppd w=2u l=0.7u
* matches xr_main_p

* post-cursor mux: the same bits one unit interval later
xq_post_ap dtap_n a_late_p post_a gnd npn13G2 Nx=1
* 1 mA
xq_post_an dtap_p a_late_n post_a gnd npn13G2 Nx=1
* matches xq_post_ap
xq_post_bp dtap_n b_late_p post_b gnd npn13G2 Nx=1
* matches xq_post_ap
xq_post_bn dtap_p b_late_n post_b gnd npn13G2 Nx=1
* matches xq_post_ap
xq_post_ca post_a clock_p post_tail gnd npn13G2 Nx=1
* select pair
xq_post_cb post_b clock_n post_tail gnd npn13G2 Nx=1
* matches xq_post_ca
xm_post post_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA
xr_post_p vdd dtap_p gnd rppd w=2u l=1.2u
* 190 ohm, 0.23 V at 1.2 mA
xr_post_n vdd dtap_n gnd rppd w=2u l=1.2u
* matches xr_post_p

* wire loads
xc_first_p first_p gnd cparasitic c=3f
xc_first_n first_n gnd cparasitic c=3f
xc_emitter_p emitter_p gnd cparasitic c=2f
xc_emitter_n emitter_n gnd cparasitic c=2f
xc_buffer buffer gnd cparasitic c=2f
xc_clock_p clock_p gnd cparasitic c=15f
xc_clock_n clock_n gnd cparasitic c=15f
xc_dmain_p dmain_p gnd cparasitic c=20f
xc_dmain_n dmain_n gnd cparasitic c=20f
xc_dtap_p dtap_p gnd cparasitic c=20f
xc_dtap_n dtap_n gnd cparasitic c=20f
xc_a_master_p a_master_p gnd cparasitic c=4f
xc_a_master_n a_master_n gnd cparasitic c=4f
xc_a_master_tail a_master_tail gnd cparasitic c=1f
xc_a_slave_p a_slave_p gnd cparasitic c=4f
xc_a_slave_n a_slave_n gnd cparasitic c=4f
xc_a_slave_tail a_slave_tail gnd cparasitic c=1f
xc_a_late_p a_late_p gnd cparasitic c=4f
xc_a_late_n a_late_n gnd cparasitic c=4f
xc_a_late_tail a_late_tail gnd cparasitic c=1f
xc_b_master_p b_master_p gnd cparasitic c=4f
xc_b_master_n b_master_n gnd cparasitic c=4f
xc_b_master_tail b_master_tail gnd cparasitic c=1f
xc_b_slave_p b_slave_p gnd cparasitic c=4f
xc_b_slave_n b_slave_n gnd cparasitic c=4f
xc_b_slave_tail b_slave_tail gnd cparasitic c=1f
xc_b_retimed_p b_retimed_p gnd cparasitic c=4f
xc_b_retimed_n b_retimed_n gnd cparasitic c=4f
xc_b_retimed_tail b_retimed_tail gnd cparasitic c=1f
xc_b_late_p b_late_p gnd cparasitic c=4f
xc_b_late_n b_late_n gnd cparasitic c=4f
xc_b_late_tail b_late_tail gnd cparasitic c=1f
xc_main_tail main_tail gnd cparasitic c=1f
xc_post_tail post_tail gnd cparasitic c=1f
.ends tx_final
