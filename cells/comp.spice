.subckt comp in_p in_n strobe_p strobe_n trim0 trim1 trim2 trim3 trim4 trim5
+ thr0 thr1 thr2 thr3 thr4 thr5 thr6 out vgn vcas vdd vdd_lv gnd

* preamp
* nx=4 keeps vbe low, so the tail node stays high at a 1.96 v input
xqi1 c1 in_p e1 gnd npn13G2 Nx=4
xqi2 c2 in_n e2 gnd npn13G2 Nx=4
* 1.4k a side with re sets the dac steps; wide to match
xre1 e1 tail gnd rppd w=2u l=10.8u
xre2 e2 tail gnd rppd w=2u l=10.8u
* one tail, so its mismatch is common mode
* the npn over the lv tail has its base on vdd_lv, which keeps its vbc under 0.3 v with the
* input at 1.96 v at ss_cold and the lv device far under 1.32 v at 2.625 v
xqt tail vdd_lv te gnd npn13G2 Nx=8
* 300 uA; a larger tail would pull the collectors too far under the pad high
xmt te vgn gnd gnd sg13_lv_nmos w=6u l=0.5u
* 600 ohm: fully steered with the threshold dac at its end, a collector stays within
* 0.34 v of vdd, so the pair on a pad high 0.11 v under vdd keeps vbc under 0.3 v
xrl1 vdd c1 gnd rppd w=2u l=4.6u
xrl2 vdd c2 gnd rppd w=2u l=4.6u
xwc1 c1 gnd cparasitic c=5f
xwc2 c2 gnd cparasitic c=5f

* dac cascodes, c2 takes the positive weights and n0 the unused current
* two in series, one alone would see 1.85 v from the collector to vcas
xqu1 c1 vbu m1 gnd npn13G2 Nx=1
xqu2 c2 vbu m2 gnd npn13G2 Nx=1
* nx=4 on the n0 side, which carries most of the dac current
xqu0 vdd vbu m0 gnd npn13G2 Nx=4
xql1 m1 vcas n1 gnd npn13G2 Nx=1
xql2 m2 vcas n2 gnd npn13G2 Nx=1
xql0 m0 vcas n0 gnd npn13G2 Nx=4
* vbu at 0.87 vdd, 10 uA
xrbu1 vdd vbu gnd rppd w=0.5u l=62u
xrbu2 vbu gnd gnd rppd w=0.5u l=418u
* one threshold unit always on each cascode keeps it biased and quick to settle
xmk1 n1 vgn gnd gnd sg13_lv_nmos w=0.5u l=4.4u
xmk2 n2 vgn gnd gnd sg13_lv_nmos w=0.5u l=4.4u
xmk0 n0 vgn gnd gnd sg13_lv_nmos w=0.5u l=4.4u

* every bit steers its current to a side or to n0, so the sources never switch
* and the shared vgn line sees no charge when a code changes

* threshold dac, 3.94 uA a unit is 6.3 mV at the input, switches scaled with the current
xmh0 h0 vgn gnd gnd sg13_lv_nmos w=0.5u l=4.4u m=1
xsh0 n2 thr0 h0 gnd sg13_lv_nmos w=0.5u l=0.13u
xdh0 n0 thb0 h0 gnd sg13_lv_nmos w=0.5u l=0.13u
xmh1 h1 vgn gnd gnd sg13_lv_nmos w=0.5u l=4.4u m=2
xsh1 n2 thr1 h1 gnd sg13_lv_nmos w=0.5u l=0.13u
xdh1 n0 thb1 h1 gnd sg13_lv_nmos w=0.5u l=0.13u
xmh2 h2 vgn gnd gnd sg13_lv_nmos w=0.5u l=4.4u m=4
xsh2 n2 thr2 h2 gnd sg13_lv_nmos w=0.5u l=0.13u
xdh2 n0 thb2 h2 gnd sg13_lv_nmos w=0.5u l=0.13u
xmh3 h3 vgn gnd gnd sg13_lv_nmos w=0.5u l=4.4u m=8
xsh3 n2 thr3 h3 gnd sg13_lv_nmos w=0.5u l=0.13u
xdh3 n0 thb3 h3 gnd sg13_lv_nmos w=0.5u l=0.13u
xmh4 h4 vgn gnd gnd sg13_lv_nmos w=0.5u l=4.4u m=16
xsh4 n2 thr4 h4 gnd sg13_lv_nmos w=1u l=0.13u
xdh4 n0 thb4 h4 gnd sg13_lv_nmos w=1u l=0.13u
xmh5 h5 vgn gnd gnd sg13_lv_nmos w=0.5u l=4.4u m=32
xsh5 n2 thr5 h5 gnd sg13_lv_nmos w=2u l=0.13u
xdh5 n0 thb5 h5 gnd sg13_lv_nmos w=2u l=0.13u
xmh6 h6 vgn gnd gnd sg13_lv_nmos w=0.5u l=4.4u m=64
xsh6 n1 thr6 h6 gnd sg13_lv_nmos w=4u l=0.13u
xdh6 n0 thb6 h6 gnd sg13_lv_nmos w=4u l=0.13u

* trim dac, 1.5 uA a unit is 2.5 mV at the input: code +31 reaches 68 mV at ss_hot, where the
* offset is largest, and a step stays under the 3 mV left to comp0's trimmed offset at ff_cold
xmr0 r0 vgn gnd gnd sg13_lv_nmos w=0.3u l=7u m=1
xsr0 n2 trim0 r0 gnd sg13_lv_nmos w=0.3u l=0.13u
xdr0 n0 trb0 r0 gnd sg13_lv_nmos w=0.3u l=0.13u
xmr1 r1 vgn gnd gnd sg13_lv_nmos w=0.3u l=7u m=2
xsr1 n2 trim1 r1 gnd sg13_lv_nmos w=0.3u l=0.13u
xdr1 n0 trb1 r1 gnd sg13_lv_nmos w=0.3u l=0.13u
xmr2 r2 vgn gnd gnd sg13_lv_nmos w=0.3u l=7u m=4
xsr2 n2 trim2 r2 gnd sg13_lv_nmos w=0.3u l=0.13u
xdr2 n0 trb2 r2 gnd sg13_lv_nmos w=0.3u l=0.13u
xmr3 r3 vgn gnd gnd sg13_lv_nmos w=0.3u l=7u m=8
xsr3 n2 trim3 r3 gnd sg13_lv_nmos w=0.3u l=0.13u
xdr3 n0 trb3 r3 gnd sg13_lv_nmos w=0.3u l=0.13u
xmr4 r4 vgn gnd gnd sg13_lv_nmos w=0.3u l=7u m=16
xsr4 n2 trim4 r4 gnd sg13_lv_nmos w=0.5u l=0.13u
xdr4 n0 trb4 r4 gnd sg13_lv_nmos w=0.5u l=0.13u
xmr5 r5 vgn gnd gnd sg13_lv_nmos w=0.3u l=7u m=32
xsr5 n1 trim5 r5 gnd sg13_lv_nmos w=1u l=0.13u
xdr5 n0 trb5 r5 gnd sg13_lv_nmos w=1u l=0.13u

* code inverters, minimum size for static codes
xph0 thb0 thr0 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnh0 thb0 thr0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xph1 thb1 thr1 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnh1 thb1 thr1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xph2 thb2 thr2 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnh2 thb2 thr2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xph3 thb3 thr3 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnh3 thb3 thr3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xph4 thb4 thr4 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnh4 thb4 thr4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xph5 thb5 thr5 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnh5 thb5 thr5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xph6 thb6 thr6 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnh6 thb6 thr6 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpr0 trb0 trim0 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnr0 trb0 trim0 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpr1 trb1 trim1 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnr1 trb1 trim1 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpr2 trb2 trim2 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnr2 trb2 trim2 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpr3 trb3 trim3 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnr3 trb3 trim3 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpr4 trb4 trim4 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnr4 trb4 trim4 gnd gnd sg13_lv_nmos w=0.3u l=0.13u
xpr5 trb5 trim5 vdd_lv vdd_lv sg13_lv_pmos w=0.5u l=0.13u
xnr5 trb5 trim5 gnd gnd sg13_lv_nmos w=0.3u l=0.13u

* followers to the master
* 40 uA drives one base and keeps the latch kick off the preamp
xqf1 vdd c1 d1 gnd npn13G2 Nx=1
xqf2 vdd c2 d2 gnd npn13G2 Nx=1
xrf1 d1 gnd gnd rppd w=0.5u l=70u
xrf2 d2 gnd gnd rppd w=0.5u l=70u

* strobe followers for the lower level
* 60 uA drives two bases each
xqsp vdd strobe_p sp gnd npn13G2 Nx=1
xqsn vdd strobe_n sn gnd npn13G2 Nx=1
xrsp sp gnd gnd rppd w=0.5u l=48u
xrsn sn gnd gnd rppd w=0.5u l=48u
xwsp sp gnd cparasitic c=5f
xwsn sn gnd cparasitic c=5f

* master, open while strobe_p is low
* the data pair sits at follower level and strobe steers its collectors,
* so no device sees two vbe from a vdd-level node; nx=1 pairs on one unit tail each
xqmd1 x1 d1 md gnd npn13G2 Nx=1
xqmd2 x2 d2 md gnd npn13G2 Nx=1
xmmd md vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
xqma1 mo_p strobe_n x1 gnd npn13G2 Nx=1
xqma2 mo_n strobe_n x2 gnd npn13G2 Nx=1
xqmb1 dump strobe_p x1 gnd npn13G2 Nx=1
xqmb2 dump strobe_p x2 gnd npn13G2 Nx=1
xqmh1 mo_n mo_p mh gnd npn13G2 Nx=1
xqmh2 mo_p mo_n mh gnd npn13G2 Nx=1
xqms mh sp ht gnd npn13G2 Nx=1
xqmt dump sn ht gnd npn13G2 Nx=1
xmmh ht vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
* 850 ohm for 210 mV, which keeps vbc of the cross pair and the steering devices under 0.3 v at 105 c
xrmp vdd mo_p gnd rppd w=1u l=3.13u
xrmn vdd mo_n gnd rppd w=1u l=3.13u
* 1k: one tail always flows here, and 250 mV keeps the steering devices under 1.6 v
xrdump vdd dump gnd rppd w=1u l=3.7u
* 0.1 pF holds dump through the strobe fall, when for some 30 ps neither tail flows there
* and the hold steering device would otherwise see 1.66 v at ss_cold
xcdump dump gnd cap_cmim w=8u l=8u
xwmp mo_p gnd cparasitic c=5f
xwmn mo_n gnd cparasitic c=5f

* slave, open while strobe_p is high
* nx=1 pairs on one unit tail
xqsd1 so_n mo_p se_d gnd npn13G2 Nx=1
xqsd2 so_p mo_n se_d gnd npn13G2 Nx=1
xqsh1 so_n so_p se_h gnd npn13G2 Nx=1
xqsh2 so_p so_n se_h gnd npn13G2 Nx=1
* slave clock, late to open and early to close
* snd follows strobe_n up through its follower and falls at the slew of its own current into
* the cap, so the slave opens about 30 ps after the master closes, which keeps its swing off
* a master that is still resolving, and closes as the master reopens; a slave that closed 30 ps
* after the master reopened passed the next bit through at the strobe's fall
xqsh vdd strobe_n snd gnd npn13G2 Nx=1
xrsh snd gnd gnd rppd w=0.5u l=48u
xcsh snd gnd cap_cmim w=3u l=3u
* the strobe's common mode, one vbe down, as the reference
xrcm1 strobe_p scm gnd rppd w=0.5u l=20u
xrcm2 strobe_n scm gnd rppd w=0.5u l=20u
xqsr vdd scm vref gnd npn13G2 Nx=1
xrsr vref gnd gnd rppd w=0.5u l=48u
xqsc1 se_d vref st gnd npn13G2 Nx=1
xqsc2 se_h snd st gnd npn13G2 Nx=1
xmst st vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
* 920 ohm for 230 mV
xrsop vdd so_p gnd rppd w=1u l=3.4u
xrson vdd so_n gnd rppd w=1u l=3.4u
xwsop so_p gnd cparasitic c=5f
xwson so_n gnd cparasitic c=5f
* the slave swings the collectors of its data pair against the master outputs;
* these two return the same charge through a second collector-base capacitance
xqnp so_p mo_p mo_p gnd npn13G2 Nx=1
xqnn so_n mo_n mo_n gnd npn13G2 Nx=1

* slave followers
* 40 uA, one base each
xqop vdd so_p fo_p gnd npn13G2 Nx=1
xqon vdd so_n fo_n gnd npn13G2 Nx=1
xrop fo_p gnd gnd rppd w=0.5u l=76u
xron fo_n gnd gnd rppd w=0.5u l=76u

* wide swing stage, 450 mV
* nx=1 pair on one unit tail
xqw1 wn fo_p we gnd npn13G2 Nx=1
xqw2 wp fo_n we gnd npn13G2 Nx=1
xmw we vgn gnd gnd sg13_lv_nmos w=5u l=0.5u
* 1.8k for 450 mV, which keeps vbc of the on device under 0.3 v at 105 c
xrwp wtop wp gnd rppd w=0.5u l=3.4u
xrwn wtop wn gnd rppd w=0.5u l=3.4u
* 700 ohm, which also carries the level shift current, keeps the off device under 1.6 v at cold
xrwc vdd wtop gnd rppd w=1u l=2.6u
xwwp wp gnd cparasitic c=5f
xwwn wn gnd cparasitic c=5f

* level shift
* followers lower both levels by a vbe, which widens the ratio of the two currents;
* their collectors on wtop keep them under 1.6 v at ff_cold
xqlp wtop wp lp gnd npn13G2 Nx=1
xqln wtop wn ln gnd npn13G2 Nx=1
* 5k into the nmos diodes
xrlp lp np gnd rppd w=0.5u l=9.6u
xrln ln nn gnd rppd w=0.5u l=9.6u
* l=0.35u and small pmos gates: with l=0.5u out crossed 700 ps after the strobe at
* ss_hot, against 510 ps here
xmnp np np gnd gnd sg13_lv_nmos w=1.5u l=0.35u
xmnn nn nn gnd gnd sg13_lv_nmos w=1.5u l=0.35u
xmnp2 pp np gnd gnd sg13_lv_nmos w=1.5u l=0.35u
xmpp pp pp vdd_lv vdd_lv sg13_lv_pmos w=4u l=0.35u
xmpo o pp vdd_lv vdd_lv sg13_lv_pmos w=4u l=0.35u
xmno o nn gnd gnd sg13_lv_nmos w=1.5u l=0.35u

* output buffer
xpi1 ob o vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
xni1 ob o gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xpi2 out ob vdd_lv vdd_lv sg13_lv_pmos w=2u l=0.13u
xni2 out ob gnd gnd sg13_lv_nmos w=1u l=0.13u
xwout out gnd cparasitic c=10f
.ends comp
