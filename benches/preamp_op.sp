preamp operating point with vadc1 and vadc2 from sources
.include benches/periphery.spice
.include benches/photodiode.spice
.include benches/bias_frontend.spice
.param iph=2n vadc1=2.074 vadc2=0.902

vdd vdd 0 {vdd}
xbias vg_pr vb_pr vb_sf vref1 vref2 vdd 0 bias_frontend
xpr pd vph vg_pr vb_pr vdd 0 photoreceptor
xpd pd logi 0 photodiode iph={iph}
vlogi logi 0 dc 0 ac 1
xdut vph vo1 vo vadc1 vadc2 vb_sf vdd 0 preamp
vadc1 vadc1 0 {vadc1}
vadc2 vadc2 0 {vadc2}

* OPERATING POINT
* vo1 and vo must sit on vref1 and vref2, which tools/preamp_op.py finds by moving the two sources.
.control
op
let vo1_error = 1000 * (v(vo1) - v(vref1))
let vo_error = 1000 * (v(vo) - v(vref2))
echo "vo1_error_mv = $&vo1_error"
echo "vo_error_mv = $&vo_error"
let vadc1_v = v(vadc1)
let vadc2_v = v(vadc2)
echo "vadc1_v = $&vadc1_v"
echo "vadc2_v = $&vadc2_v"

let sf1_na = 1e9 * abs(@n.xdut.xfollower1.nsg13_hv_nmos[ids])
let stage1_na = -1e9 * i(vadc1)
let sf2_na = 1e9 * abs(@n.xdut.xfollower2.nsg13_hv_pmos[ids])
let stage2_na = 1e9 * i(vadc2)
echo "sf1_na = $&sf1_na"
echo "stage1_na = $&stage1_na"
echo "sf2_na = $&sf2_na"
echo "stage2_na = $&stage2_na"

* SATURATION MARGINS
let margin_follower1 = 1000 * (abs(@n.xdut.xfollower1.nsg13_hv_nmos[vds]) - abs(@n.xdut.xfollower1.nsg13_hv_nmos[vdss]))
echo "margin_mv_follower1 = $&margin_follower1"
let margin_sink1 = 1000 * (abs(@n.xdut.xsink1_a.nsg13_hv_nmos[vds]) - abs(@n.xdut.xsink1_a.nsg13_hv_nmos[vdss]))
echo "margin_mv_sink1_a = $&margin_sink1"
let margin_mirror = 1000 * (abs(@n.xdut.xmirror.nsg13_hv_pmos[vds]) - abs(@n.xdut.xmirror.nsg13_hv_pmos[vdss]))
echo "margin_mv_mirror = $&margin_mirror"
let margin_driver1 = 1000 * (abs(@n.xdut.xdriver1.nsg13_hv_pmos[vds]) - abs(@n.xdut.xdriver1.nsg13_hv_pmos[vdss]))
echo "margin_mv_driver1 = $&margin_driver1"
let margin_load1 = 1000 * (abs(@n.xdut.xload1_a.nsg13_hv_nmos[vds]) - abs(@n.xdut.xload1_a.nsg13_hv_nmos[vdss]))
echo "margin_mv_load1_a = $&margin_load1"
let margin_follower2 = 1000 * (abs(@n.xdut.xfollower2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xfollower2.nsg13_hv_pmos[vdss]))
echo "margin_mv_follower2 = $&margin_follower2"
let margin_source2 = 1000 * (abs(@n.xdut.xsource2.nsg13_hv_pmos[vds]) - abs(@n.xdut.xsource2.nsg13_hv_pmos[vdss]))
echo "margin_mv_source2 = $&margin_source2"
let margin_driver2 = 1000 * (abs(@n.xdut.xdriver2_a.nsg13_hv_nmos[vds]) - abs(@n.xdut.xdriver2_a.nsg13_hv_nmos[vdss]))
echo "margin_mv_driver2_a = $&margin_driver2"
let margin_load2 = 1000 * (abs(@n.xdut.xload2_a.nsg13_hv_pmos[vds]) - abs(@n.xdut.xload2_a.nsg13_hv_pmos[vdss]))
echo "margin_mv_load2_a = $&margin_load2"

* GAIN
ac lin 1 10 10
let g_pre = mag(v(vo) / v(vph))
echo "g_pre = $&g_pre"
.endc
.end
