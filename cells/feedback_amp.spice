.subckt feedback_amp inp inn out vb boost vdd vss

* TAIL REFERENCE
xfb pref vb vss vss sg13_hv_nmos w=0.5u l=4u $ copy of the vb_fb master, 75 pA
xboost pref boost vss vss sg13_hv_nmos w=1u l=4u $ 3 uA when boosted; off, it leaks 0.2 pA at ff_hot, 0.3% of pref
xpref pref pref vdd vdd sg13_hv_pmos w=1u l=4u
xpcopy nref pref vdd vdd sg13_hv_pmos w=1u l=4u $ GIDL into nref is about 5 pA at ff_hot, 7% of the tail
xnref nref nref vss vss sg13_hv_nmos w=10u l=2u
xtail tail nref vss vss sg13_hv_nmos w=0.3u l=12u $ W/L 1:200 of nref, 0.37 pA idle

* INPUT PAIR
* NMOS, because a PMOS pair at ff_hot takes up to 20 pA of GIDL into its drain when its gate goes high,
* which reverses the amplifier.
xinp mirror inp tail vss sg13_hv_nmos w=1u l=4u $ deep weak inversion, gm/ID near 30
xinn out inn tail vss sg13_hv_nmos w=1u l=4u

* MIRROR
xdiode mirror mirror vdd vdd sg13_hv_pmos w=0.3u l=8u $ least drain area; L 8u for a small offset from VSD
xcopy out mirror vdd vdd sg13_hv_pmos w=0.3u l=8u
.ends feedback_amp
