.subckt preamp vph vo1 vo vadc1 vadc2 vb_sf vdd vss

* LEVEL SHIFT 1
* Follower 1 draws its current through xmirror, which makes the gate line for follower 2's source
* without a branch of its own.
xfollower1 pbias vph shift1 vss sg13_hv_nmos w=4u l=2u $ IC 0.2 at 100 nA (13 nA/um at IC 0.1, L=2); 8 um2 for flicker
* The long devices are drawn as series segments of 4 to 5 um, so the cell keeps to three rows.
xsink1_a shift1 vb_sf sink1_mid vss sg13_hv_nmos w=2u l=4u $ half of a 2u/8u copy of the vb_sf master, IC 1.6 at 100 nA, low VDSsat
xsink1_b sink1_mid vb_sf vss vss sg13_hv_nmos w=2u l=4u $ vss half of the same sink
xmirror pbias pbias vdd vdd sg13_hv_pmos w=1.5u l=4u $ IC 2.5 at 100 nA (27 nA/um at IC 1, L=4)

* STAGE 1
xdriver1 vo1 shift1 vadc1 vadc1 sg13_hv_pmos w=4.6u l=4u $ gm/ID 12, IC 3 at 280 nA (61 nA/um, L=4); large for matching
xload1_a vo1 vo1 load1_m1 vss sg13_hv_nmos w=0.4u l=5u $ vo1 quarter of a 0.4u/20u load, gm/ID 3.6 at 280 nA (17 uA per square at gm/ID 3.5, L=8), gain 3.4
xload1_b load1_m1 vo1 load1_m2 vss sg13_hv_nmos w=0.4u l=5u $ second quarter
xload1_c load1_m2 vo1 load1_m3 vss sg13_hv_nmos w=0.4u l=5u $ third quarter
xload1_d load1_m3 vo1 vss vss sg13_hv_nmos w=0.4u l=5u $ vss quarter

* LEVEL SHIFT 2
xfollower2 vss vo1 shift2 shift2 sg13_hv_pmos w=1u l=2u $ IC 1.7 at 100 nA; its VSG keeps vadc2 above 0.8 V
xsource2 shift2 pbias vdd vdd sg13_hv_pmos w=1.5u l=4u $ copy of xmirror, 100 nA

* STAGE 2
* The driver sits deeper in strong inversion than stage 1, because a pixel three times brighter or
* darker than the mean moves this stage's input by about 75 mV.
xdriver2_a vo shift2 driver2_mid vss sg13_hv_nmos w=1.3u l=4u $ vo half of a 1.3u/8u driver, gm/ID 8.6, IC 7 at 280 nA (97 nA/um at IC 3, L=8)
xdriver2_b driver2_mid shift2 vadc2 vss sg13_hv_nmos w=1.3u l=4u $ vadc2 half of the same driver
xload2_a vo vo load2_mid vdd sg13_hv_pmos w=0.4u l=5u $ vo half of a 0.4u/10u load, gm/ID 2.9 at 280 nA (4.2 uA per square at gm/ID 3.5, L=8), gain 3.0
xload2_b load2_mid vo vdd vdd sg13_hv_pmos w=0.4u l=5u $ vdd half of the same load
.ends preamp
