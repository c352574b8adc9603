.subckt bias vgn vcas bias_ok vdd vdd_lv gnd

* vbe and delta-vbe core
* nx=4 at 125 uA keeps vbe, and with it x, low enough for the mirror at ss_cold.
* Four separate devices average the kit's vbe mismatch, which is drawn once for
* each device whatever its nx.
xq1a x1 y gnd gnd npn13G2 Nx=1
xq1b x1 y gnd gnd npn13G2 Nx=1
xq1c x1 y gnd gnd npn13G2 Nx=1
xq1d x1 y gnd gnd npn13G2 Nx=1
* a diode, not a resistor, keeps q1 under 1.6 v: a resistor saturates q1 at high
* current and gives the loop a second, high-current state
xq1k x x x1 gnd npn13G2 Nx=2
* nx=2 at 250 uA, same reason as q1
xq2 z x y gnd npn13G2 Nx=2
* 4k: vbe over it is the part of the unit current that falls with temperature
xr1 y gnd gnd rppd w=1u l=15.1u
* a tenth of the density of q1, so about 70 mV of delta vbe falls over r2; its rise
* with temperature cancels the fall of vbe over r1 and i r holds from -40 to 105 c.
* Eight devices for the same reason as q1.
xqba b1 y e gnd npn13G2 Nx=5
xqbb b1 y e gnd npn13G2 Nx=5
xqbc b1 y e gnd npn13G2 Nx=5
xqbd b1 y e gnd npn13G2 Nx=5
xqbe b1 y e gnd npn13G2 Nx=5
xqbf b1 y e gnd npn13G2 Nx=5
xqbg b1 y e gnd npn13G2 Nx=5
xqbh b1 y e gnd npn13G2 Nx=5
* drops a vbe so qb stays under 1.6 v
xqbk z z b1 gnd npn13G2 Nx=2
* 0.56k sets the ptat share
xr2 e gnd gnd rppd w=1u l=1.895u
* 30k from vdd: the current it feeds into y comes off the z current, as much as
* the mirror outputs gain with vdd through their output conductance
xrc vdd y gnd rppd w=0.5u l=57.6u
* 40k start-up for slow supplies, the loop has a state with no current
xrs vdd x gnd rppd w=0.5u l=80u
* 0.15 pF dominant pole on x, more slows the power-up past 3 ns
xcx x gnd cap_cmim w=10u l=10u

* power-up kick
* s and kick start at zero with the supplies and hold the injectors on until the
* core draws current and vgn is up. Both then rest on a rail, so nothing flows.
* 2 um lifts x to two vbe within a nanosecond
xmi x s vdd vdd sg13_lv_pmos w=2u l=0.13u
* charges s once p1 conducts, which ends the x and vcas kick
xmup s z vdd vdd sg13_lv_pmos w=6u l=0.13u
* 55 fF holds s low through the supply ramp
xcs s gnd cap_cmim w=6u l=6u
* 13 um fills the vcas decoupling in about a nanosecond. It feeds g3, not vcas,
* because vdd to vcas reaches 1.43 v at 2.625 v and 105 c.
xmv g3 s vdd vdd sg13_lv_pmos w=13u l=0.13u
* npn between z and the lv pull-down, which could not stand 1.9 v
xqk z vdd_lv m gnd npn13G2 Nx=2
* a weak pull on z, so the mirror outputs overshoot little
xmk m kick gnd gnd sg13_lv_nmos w=0.3u l=0.5u
* 0.1 pF lifts kick with vdd_lv
xck kick vdd_lv cap_cmim w=8u l=8u
* ends the z pull once vgn is past a threshold; at 2 um the pull outlasted the
* power-up at ss_cold and vgn overshot
xmkd kick vgn gnd gnd sg13_lv_nmos w=4u l=0.13u

* pmos mirror from vdd
* 24 um at 250 uA sits near 0.65 v, so z keeps q2 out of saturation; the short
* l keeps z light enough for the mirror to follow the kick
xp1 z z vdd vdd sg13_lv_pmos w=6u l=0.3u m=4
* half of p1 feeds q1
xp0 x z vdd vdd sg13_lv_pmos w=6u l=0.3u m=2
* four units for the vgn replica, 5.9 um takes out its larger vds
xp2 g2 z vdd vdd sg13_lv_pmos w=5.9u l=0.3u m=16
* 1.25 mA for the vcas shunt, with room for the cascode base current of the lane
xp3 g3 z vdd vdd sg13_lv_pmos w=6u l=0.3u m=20

* vgn replica
* one vbe between p2 and the replica keeps p2 under 1.32 v. Eight devices here and
* eight in qf cut the vbe mismatch that vgn copies from r.
xq4a g2 g2 r gnd npn13G2 Nx=1
xq4b g2 g2 r gnd npn13G2 Nx=1
xq4c g2 g2 r gnd npn13G2 Nx=1
xq4d g2 g2 r gnd npn13G2 Nx=1
xq4e g2 g2 r gnd npn13G2 Nx=1
xq4f g2 g2 r gnd npn13G2 Nx=1
xq4g g2 g2 r gnd npn13G2 Nx=1
xq4h g2 g2 r gnd npn13G2 Nx=1
* four units at four times the unit current, for matching; their larger vds puts
* the unit at 250 uA at 0.45 v
xmr r r gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
xwr r gnd cparasitic c=5f

* vgn follower
* a diode-connected vgn against 21 pF of lane gates and decoupling has an 8 ns
* time constant; the follower makes it a 30 ohm node with 0.6 ns
* nx=1 at 125 uA each, same density as q4
xqfa cf g2 vgn gnd npn13G2 Nx=1
xqfb cf g2 vgn gnd npn13G2 Nx=1
xqfc cf g2 vgn gnd npn13G2 Nx=1
xqfd cf g2 vgn gnd npn13G2 Nx=1
xqfe cf g2 vgn gnd npn13G2 Nx=1
xqff cf g2 vgn gnd npn13G2 Nx=1
xqfg cf g2 vgn gnd npn13G2 Nx=1
xqfh cf g2 vgn gnd npn13G2 Nx=1
* one vbe keeps qf under 1.6 v and still lets it source many mA at power-up
xqc vdd vdd cf gnd npn13G2 Nx=4
* four units at four times the unit current set the follower current
xm1 vgn vgn gnd gnd sg13_lv_nmos w=5u l=0.5u m=4
* 11 pF against the gates and kicks of the lane
xcgn1 vgn gnd cap_cmim w=60u l=60u
xcgn2 vgn gnd cap_cmim w=60u l=60u

* vcas
* 0.2 v drop keeps p3 under 1.32 v at 2.625 v and 105 c
xrd g3 vcas gnd rppd w=2u l=1.3u
* q5 shunts what p3 brings beyond the rcb current, so vcas is a low-impedance node
* one vbe plus the rcb drop above ground. A diode with an emitter resistor left a
* 1 ns time constant on the decoupling.
xq5 vcas b gnd gnd npn13G2 Nx=2
* 1.5k: about 0.45 v at the current of ma, which the tail under a cascode then sees
xrcb vcas b gnd rppd w=1u l=5.7u
* one unit on the replica node r, which settles well before vgn
xma b r gnd gnd sg13_lv_nmos w=5u l=0.5u
* 3.7 pF
xcas vcas gnd cap_cmim w=50u l=50u

* bias_ok
* 0.7 um, a seventh of a unit, outruns the pull-up only once vgn is within 5% of
* its value; 1 um let bias_ok rise early at 105 c and low supply
xmok k vgn gnd gnd sg13_lv_nmos w=0.7u l=0.5u
* weak pull-up, a few uA
xpok k gnd vdd_lv vdd_lv sg13_lv_pmos w=0.3u l=4u
* 55 fF carries k up with vdd_lv, so bias_ok stays low through a fast ramp
xcok k vdd_lv cap_cmim w=6u l=6u
* minimum inverter
xpinv bias_ok k vdd_lv vdd_lv sg13_lv_pmos w=1u l=0.13u
xninv bias_ok k gnd gnd sg13_lv_nmos w=0.5u l=0.13u
xwok bias_ok gnd cparasitic c=5f
.ends bias
