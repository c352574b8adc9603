.subckt duty_det txp txn det_p det_n gnd

* first pole
* 600 ohm and 2 pF, 1.2 ns
xr1p txp m_p gnd rppd w=2u l=4.2u
xc1p m_p gnd cap_cmim w=36u l=36u
xr1n txn m_n gnd rppd w=2u l=4.2u
xc1n m_n gnd cap_cmim w=36u l=36u

* second pole
* 2.4k and 0.5 pF, 1.2 ns, four times the impedance so it barely loads the first
xr2p m_p det_p gnd rppd w=1u l=8.8u
xc2p det_p gnd cap_cmim w=18u l=18u
xr2n m_n det_n gnd rppd w=1u l=8.8u
xc2n det_n gnd cap_cmim w=18u l=18u

* route to the comparator
xwp det_p gnd cparasitic c=10f
xwn det_n gnd cparasitic c=10f
.ends duty_det
