* ROW STRAPS
* Width in um of every shared line as drawn across the pixel pitch: vdd, vss, vadc1 and vadc2 on
* TopMetal2, the bias lines on Metal5.
.param pitch=46.4
.param width_vdd=3.0 width_vss=3.0 width_vadc1=2.0 width_vadc2=2.0
.param width_vg_pr=0.3 width_vb_pr=0.3 width_vb_sf=0.3 width_vref=0.3 width_von=0.3 width_voff=0.3
.param width_vb_diff=0.3 width_vb_cmp=0.3 width_vb_refr=0.3

* SHEET RESISTANCE
* Ohm per square from the kit's Magic extraction rules (ihp-sg13g2-extract.tech, resist metal7 and
* metal5): 0.011 and 0.088 typical, 0.0145 and 0.103 high, 0.0075 and 0.073 low. The corner's passives
* pick the case through the kit's rppd sheet (260 typical, 286 worst, 234 best ohm per square).
.param sheet_tm2 = {rsh_rppd > 270 ? 0.0145 : (rsh_rppd < 250 ? 0.0075 : 0.011)}
.param sheet_m5 = {rsh_rppd > 270 ? 0.103 : (rsh_rppd < 250 ? 0.073 : 0.088)}

* ONE PITCH OF EACH LINE
.param r_vdd={sheet_tm2*pitch/width_vdd} r_vss={sheet_tm2*pitch/width_vss}
.param r_vadc1={sheet_tm2*pitch/width_vadc1} r_vadc2={sheet_tm2*pitch/width_vadc2}
.param r_vg_pr={sheet_m5*pitch/width_vg_pr} r_vb_pr={sheet_m5*pitch/width_vb_pr}
.param r_vb_sf={sheet_m5*pitch/width_vb_sf} r_vref={sheet_m5*pitch/width_vref}
.param r_von={sheet_m5*pitch/width_von} r_voff={sheet_m5*pitch/width_voff}
.param r_vb_diff={sheet_m5*pitch/width_vb_diff} r_vb_cmp={sheet_m5*pitch/width_vb_cmp}
.param r_vb_refr={sheet_m5*pitch/width_vb_refr}
