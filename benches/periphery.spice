* BIAS MASTERS
* An ideal current into a diode-connected master of the slave's own type, so a corner moves the
* gate line and not the slave's current.
.subckt nmaster gate vdd vss ib=100n w=1u l=1u
iref vdd gate {ib}
xmaster gate gate vss vss sg13_hv_nmos w={w} l={l}
.ends nmaster

.subckt pmaster gate vdd vss ib=100n w=1u l=1u
xmaster gate gate vdd vdd sg13_hv_pmos w={w} l={l}
iref gate vss {ib}
.ends pmaster

* SEGMENTED MASTERS
* A slave drawn as series segments is copied by a master of the same segments. A single long master
* gives its segmented slave another current (a 0.4u/20u master put 339 nA instead of 280 nA into
* four 0.4u/5u segments at tt).
.subckt nmaster_two gate vdd vss ib=100n w=1u l=1u
iref vdd gate {ib}
xupper gate gate mid vss sg13_hv_nmos w={w} l={l}
xlower mid gate vss vss sg13_hv_nmos w={w} l={l}
.ends nmaster_two

.subckt nmaster_four gate vdd vss ib=100n w=1u l=1u
iref vdd gate {ib}
xfirst gate gate mid1 vss sg13_hv_nmos w={w} l={l}
xsecond mid1 gate mid2 vss sg13_hv_nmos w={w} l={l}
xthird mid2 gate mid3 vss sg13_hv_nmos w={w} l={l}
xfourth mid3 gate vss vss sg13_hv_nmos w={w} l={l}
.ends nmaster_four

.subckt pmaster_two gate vdd vss ib=100n w=1u l=1u
xupper mid gate vdd vdd sg13_hv_pmos w={w} l={l}
xlower gate gate mid vdd sg13_hv_pmos w={w} l={l}
iref gate vss {ib}
.ends pmaster_two

* REQUEST LINE LOAD
* The PMOS load pulls an idle request line to vdd; the pixel's open drain must overpower it.
.subckt req_pullup line vbpu vdd
xload line vbpu vdd vdd sg13_hv_pmos w=0.5u l=4u $ copy of the pullup master, long for a clean current
cline line 0 100f
.ends req_pullup

* ACK LEVEL SHIFTER
* in swings 0 to vddd; ack swings 0 to vdd, active high, onto the 100 fF of the ack line.
.subckt ack_shifter in ack vddd vdd vss
xninv inb in vss vss sg13_hv_nmos w=0.6u l=0.45u $ input inverter on vddd, minimum length for speed
xpinv inb in vddd vddd sg13_hv_pmos w=1.2u l=0.45u $ twice the NMOS width for the weaker holes
xnset outb in vss vss sg13_hv_nmos w=4u l=0.45u $ only vddd on its gate, so it must overpower the cross pair
xnclr out inb vss vss sg13_hv_nmos w=4u l=0.45u $ as xnset
xpset out outb vdd vdd sg13_hv_pmos w=0.3u l=1u $ weak cross pair so a 1.08 V gate wins at ss_cold
xpclr outb out vdd vdd sg13_hv_pmos w=0.3u l=1u $ as xpset
xnbuf ack outb vss vss sg13_hv_nmos w=1u l=0.45u $ drives the 100 fF ack line in a few ns
xpbuf ack outb vdd vdd sg13_hv_pmos w=2u l=0.45u $ twice the NMOS width for equal edges
cack ack vss 100f
.ends ack_shifter
