.subckt photoreceptor pd vph vg_pr vb_pr vdd vss

* FEEDBACK
xfb pd vg_pr vph vdd sg13_hv_pmos w=5u l=0.5u ng=2 $ IC 0.012 at 20 nA (33 nA/um at IC 0.1, L=0.45); drain leak 3% of 20 pA at ff_hot, so no wider

* CLAMP AMPLIFIER
* The load is a diode in strong inversion, so the clamp gain is gm/ID of the clamp over gm/ID of the
* load and stays near 6 over process and temperature. vb_pr is not used by this load.
xclamp vph pd vss vss sg13_hv_nmos w=3u l=1u $ IC 0.1 to 0.2 at 100 to 200 nA (37 nA/um at IC 0.1, L=1), gm/ID near 25
* The 0.4u/10u load is drawn as two 5 um segments in series, so it fits under C_o.
xload_a vph vph load_mid vdd sg13_hv_pmos w=0.4u l=5u $ vph half of the 0.4u/10u load, gm/ID 4 at 100 to 200 nA (2.4 uA per square at gm/ID 4.5, L=8)
xload_b load_mid vph vdd vdd sg13_hv_pmos w=0.4u l=5u $ vdd half of the same load
xco vph vss cap_cmim w=6.3u l=6.3u $ 60 fF, Q under 0.8 at a clamp gain of 6
.ends photoreceptor
