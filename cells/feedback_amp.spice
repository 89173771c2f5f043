.subckt feedback_amp inp inn out vb boost vdd vss

* TAIL REFERENCE
xfb pref vb vss vss sg13_hv_nmos w=0.5u l=4u $ copy of the vb_fb master, 75 pA
xboost pref boost vss vss sg13_hv_nmos w=1u l=4u $ 3 uA when boosted, 0.2 pA leak at ff_hot when not
xpref pref pref vdd vdd sg13_hv_pmos w=1u l=4u $ stays saturated up to the 3 uA of boost
xpcopy nref pref vdd vdd sg13_hv_pmos w=1u l=4u $ its GIDL into nref is about 5 pA at ff_hot, 7% of pref
xnref nref nref vss vss sg13_hv_nmos w=10u l=2u $ W/L 5, long enough for a steady 1:200 ratio
xtail tail nref vss vss sg13_hv_nmos w=0.3u l=12u $ W/L 1:200 of nref, 0.37 pA idle at tt, 15 nA boosted

* INPUT PAIR
* NMOS, because a PMOS pair at ff_hot takes up to 20 pA of GIDL into its drain when its gate goes high,
* which reverses the amplifier.
xinp mirror inp tail vss sg13_hv_nmos w=1u l=16u $ weak inversion at gm/ID near 30, L 16u against DIBL
xinn out inn tail vss sg13_hv_nmos w=1u l=16u $ matched to xinp

* MIRROR
* The output sits up to 1.3 V below the mirror node, so the pair needs little DIBL and the diode a VSD
* of several UT.
xdiode mirror mirror vdd vdd sg13_hv_pmos w=0.3u l=30u $ W/L 0.01 keeps VSD above 5 UT at ff_hot
xcopy out mirror vdd vdd sg13_hv_pmos w=0.3u l=30u $ least drain area for the least GIDL on the hold node
.ends feedback_amp
