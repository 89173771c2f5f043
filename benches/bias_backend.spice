* BACK-END BIAS LINES
* Uses nmaster and pmaster, so a deck includes benches/periphery.spice as well.
.subckt bias_backend vb_diff vb_cmp vb_refr vdd vss irefr=0.6n
xdiff vb_diff vdd vss nmaster ib=60n w=0.5u l=4u
xcmp vb_cmp vdd vss nmaster ib=100n w=0.5u l=4u
xrefr vb_refr vdd vss pmaster ib={irefr} w=0.3u l=4u
.ends bias_backend

* RESET ANCHOR
* Sets rst so that the released reset switch carries the junction leakage of the floating node
* at a drain-source drop of vt, which gives it a conductance near 1e-14 S and a high-pass corner
* below 0.3 Hz with C2. A diode-connected copy cannot do this at 70 C, because its own drain
* leakage (about 1.5 fA) exceeds the sub-fA current that such a conductance needs.
* The replica has the switch's size and bias. Its source has nothing but its own junction, so the
* servo (a bench element) raises rst until the channel supplies that leakage with the drain vt
* above the source, which then holds for the switch in the stage as well.
.subckt rst_anchor rst vdd vss vs=1.5 vt=35m
vdrain drain vss {vs + vt}
xreplica drain rst source vss sg13_hv_nmos w=0.3u l=0.45u
eservo rst vss vol='1.8 + 100*({vs} - v(source))'
.ends rst_anchor
