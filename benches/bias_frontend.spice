* Uses nmaster and pmaster, so a deck includes benches/periphery.spice as well.
.subckt bias_frontend vg_pr vb_pr vb_sf vref1 vref2 vdd vss

* PHOTORECEPTOR
* A replica of the load and the feedback transistor at the brightest pixel (20 nA). vg_pr then puts
* 100 nA in the pixel's load at 20 nA, leaving 80 nA in the clamp, and more at lower light. vg_pr
* tracks vdd one load VSG below it. vb_pr is the replica's vph, which the diode load does not use.
xload_a vb_pr vb_pr load_mid vdd sg13_hv_pmos w=0.4u l=5u $ copy of the photoreceptor load's vph segment
xload_b load_mid vb_pr vdd vdd sg13_hv_pmos w=0.4u l=5u $ copy of its vdd segment
iclamp vb_pr vss 80n
xfb vg_pr vg_pr vb_pr vdd sg13_hv_pmos w=5u l=0.5u ng=2 $ copy of the feedback transistor
ifb vg_pr vss 20n

* PREAMP
xsf vb_sf vdd vss nmaster_two ib=100n w=2u l=4u $ segments of the preamp's sink 1
xstage1 vref1 vdd vss nmaster_four ib=280n w=0.4u l=5u $ segments of load 1, so vo1 = vref1 means 280 nA
xstage2 vref2 vdd vss pmaster_two ib=280n w=0.4u l=5u $ segments of load 2
.ends bias_frontend
