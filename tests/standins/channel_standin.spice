* stand-in for build/channel/channel.spice until the coupled-line model exists
* each conductor is a plain series resistor, no delay, loss or coupling

.subckt channel na1p na1n nlp nln na2p na2n fa1p fa1n flp fln fa2p fa2n gnd
r_a1p na1p fa1p 3
r_a1n na1n fa1n 3
r_lp nlp flp 3
r_ln nln fln 3
r_a2p na2p fa2p 3
r_a2n na2n fa2n 3
.ends channel

.subckt rx_term inp inn gnd
r_p inp centre 50
r_n inn centre 50
c_centre centre gnd 10p
c_p inp gnd 200f
c_n inn gnd 200f
.ends rx_term
