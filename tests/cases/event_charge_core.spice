* a flat core in the form that signoff's extraction writes
.subckt pixel pd vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr ack req_on_n req_off_n vdd vss
X0 xhandshake_rst_n rst vdd vdd sg13_hv_pmos ad=0.102p pd=1.28u as=57f ps=0.68u w=0.3u l=0.45u pre_layout=0
X1 vdd vb_refr xhandshake_refr vdd sg13_hv_pmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=4u pre_layout=0
X2 pd vg_pr vph vdd sg13_hv_pmos ad=0.475p pd=2.88u as=0.85p ps=5.68u w=2.5u l=0.5u pre_layout=0
X3 vdd xcmp_on_x on vdd sg13_hv_pmos ad=0.204p pd=1.88u as=0.204p ps=1.88u w=0.6u l=4u pre_layout=0
X4 vss vb_cmp on vss sg13_hv_nmos ad=0.17p pd=1.68u as=0.17p ps=1.68u w=0.5u l=4u pre_layout=0
X5 vph vss cap_cmim l=6.3u w=6.3u
X6 xhandshake_hold vb_refr vdd vdd sg13_hv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u
+ w=0.3u l=1u pre_layout=0
X7 xpreamp_shift2 vdd xpreamp_mid vss sg13_hv_nmos ad=0.442p pd=3.28u as=0.442p ps=3.28u w=1.3u l=4u pre_layout=0
X8 rst xhandshake_refr xhandshake_hold vdd sg13_hv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=0.45u pre_layout=0
X9 xhandshake_hold2 vb_refr vdd vdd sg13_hv_pmos ad=57f pd=0.68u as=0.102p ps=1.28u w=0.3u l=1u pre_layout=0
Cw0 rst vdd 1e-16
.ends pixel
