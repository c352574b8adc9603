.subckt div2 ck_p ck_n q_p q_n qm_p qm_n vgn vdd gnd

* clock followers shared by both latches
xqf_p vdd ck_p ckf_p gnd npn13G2 Nx=1
* 400 uA slews two clock bases at 7 GHz
xqf_n vdd ck_n ckf_n gnd npn13G2 Nx=1
* matches xqf_p
xrf_p ckf_p gnd gnd rppd w=1u l=16u
* 4.2 kohm, about 400 uA at 1.7 V; a resistor because an lv sink would see 1.7 V at ff
xrf_n ckf_n gnd gnd rppd w=1u l=16u
* matches xrf_p

* master, transparent while ck_p is low, fed back inverted from the slave
xrm_p vdd m_p gnd rppd w=4u l=3.4u
* 238 ohm, about 240 mV at 1 mA, which is the vbc of the regeneration pair
xrm_n vdd m_n gnd rppd w=4u l=3.4u
* matches xrm_p
xqmd_p m_n q_n master_data gnd npn13G2 Nx=2
* two emitters halve the collector drop that adds to vbc at 1 mA
xqmd_n m_p q_p master_data gnd npn13G2 Nx=2
* matches xqmd_p
xqmh_p m_n m_p master_hold gnd npn13G2 Nx=2
* matches xqmd_p
xqmh_n m_p m_n master_hold gnd npn13G2 Nx=2
* matches xqmd_p
xqmc_p master_data ckf_n master_tail gnd npn13G2 Nx=1
* carries the whole 1 mA tail
xqmc_n master_hold ckf_p master_tail gnd npn13G2 Nx=1
* matches xqmc_p
xmm master_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA for 7 GHz at ss_hot

* quadrature output
* The master leads q by a quarter of q's period. Followers keep the ac-coupled load of
* cml2cmos off the master collectors, so both latches still toggle at 7 GHz.
xqq_p vdd m_p qm_p gnd npn13G2 Nx=1
* collector on vdd, so vbc stays at or below zero
xqq_n vdd m_n qm_n gnd npn13G2 Nx=1
* matches xqq_p
xrq_p qm_p gnd gnd rppd w=0.5u l=31.5u
* 16 kohm, about 100 uA at 1.6 V; the 75 fF coupling caps of cml2cmos sit in series with
* its inverter gates, so the follower sees far less than 75 fF
xrq_n qm_n gnd gnd rppd w=0.5u l=31.5u
* matches xrq_p

* slave, transparent while ck_p is high
xrs_p vdd q_p gnd rppd w=4u l=3.4u
* as xrm_p
xrs_n vdd q_n gnd rppd w=4u l=3.4u
* matches xrs_p
xqsd_p q_n m_p slave_data gnd npn13G2 Nx=2
* two emitters halve the collector drop that adds to vbc at 1 mA
xqsd_n q_p m_n slave_data gnd npn13G2 Nx=2
* matches xqsd_p
xqsh_p q_n q_p slave_hold gnd npn13G2 Nx=2
* matches xqsd_p
xqsh_n q_p q_n slave_hold gnd npn13G2 Nx=2
* matches xqsd_p
xqsc_p slave_data ckf_p slave_tail gnd npn13G2 Nx=1
* carries the whole 1 mA tail
xqsc_n slave_hold ckf_n slave_tail gnd npn13G2 Nx=1
* matches xqsc_p
xms slave_tail vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* four units, 1 mA for 7 GHz at ss_hot

* wire loads
xc_mp m_p gnd cparasitic c=5f
xc_mn m_n gnd cparasitic c=5f
xc_qp q_p gnd cparasitic c=5f
xc_qn q_n gnd cparasitic c=5f
xc_fp ckf_p gnd cparasitic c=4f
xc_fn ckf_n gnd cparasitic c=4f
xc_qmp qm_p gnd cparasitic c=3f
xc_qmn qm_n gnd cparasitic c=3f
.ends div2
