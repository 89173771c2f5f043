.subckt preamp vph vo1 vo vadc1 vadc2 vb_sf vdd vss

* LEVEL SHIFT 1
* Follower 1 draws its current through xmirror, which makes the gate line for follower 2's source
* without a branch of its own.
xfollower1 pbias vph shift1 vss sg13_hv_nmos w=4u l=2u $ IC 0.2 at 100 nA (13 nA/um at IC 0.1, L=2); 8 um2 for flicker
xsink1 shift1 vb_sf vss vss sg13_hv_nmos w=2u l=8u $ copy of the vb_sf master, IC 1.6 at 100 nA, low VDSsat
xmirror pbias pbias vdd vdd sg13_hv_pmos w=1.5u l=4u $ IC 2.5 at 100 nA (27 nA/um at IC 1, L=4)

* STAGE 1
xdriver1 vo1 shift1 vadc1 vadc1 sg13_hv_pmos w=4.6u l=4u $ gm/ID 12, IC 3 at 280 nA (61 nA/um, L=4); large for matching
xload1 vo1 vo1 vss vss sg13_hv_nmos w=0.4u l=20u $ gm/ID 3.6 at 280 nA (17 uA per square at gm/ID 3.5, L=8), gain 3.4

* LEVEL SHIFT 2
xfollower2 vss vo1 shift2 shift2 sg13_hv_pmos w=1u l=2u $ IC 1.7 at 100 nA; its VSG keeps vadc2 above 0.8 V
xsource2 shift2 pbias vdd vdd sg13_hv_pmos w=1.5u l=4u $ copy of xmirror, 100 nA

* STAGE 2
* The driver sits deeper in strong inversion than stage 1, because a pixel three times brighter or
* darker than the mean moves this stage's input by about 75 mV.
xdriver2 vo shift2 vadc2 vss sg13_hv_nmos w=1.3u l=8u $ gm/ID 8.6, IC 7 at 280 nA (97 nA/um at IC 3, L=8)
xload2 vo vo vdd vdd sg13_hv_pmos w=0.4u l=10u $ gm/ID 2.9 at 280 nA (4.2 uA per square at gm/ID 3.5, L=8), gain 3.0
.ends preamp
