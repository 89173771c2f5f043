line_lumping: the line-crosstalk row's lumped neighbours against 63 pixels of their own, in .ac
.include benches/photodiode.spice
.include benches/periphery.spice
.include benches/thresholds.spice
.include benches/bias_frontend.spice
.include benches/bias_backend.spice
.include benches/bias_adaptation.spice
.include benches/array_straps.spice
.include benches/array_periphery.spice
.include benches/array_sites.spice
.include benches/row_lumped.spice
.include benches/row_full.spice
.include cells/pixel.spice
.include cells/adaptation.spice

* KLU, because Sparse took several times as long on the full row's 63 extracted pixels. No .noise
* runs here, which is what KLU breaks.
.options klu

.param iph=2n
.param vddd=1.2
.param excite=0

* Two rows side by side, each with a periphery of its own: the lumped row of the line-crosstalk bench
* (one neighbour and 62 copies of its pin currents) and the full row (63 neighbours, nodes full_*).
* Every neighbour and both quiet pixels are held in reset, which gives each floating node its DC path,
* and the adaptation cells' boost is held high, without which .op of the two rows fails.
* excite = 0 drives the neighbours' light. excite = 1 drives every line at once through an AC source
* between its periphery node and the row, each at its own phase, because each .op of the two rows
* takes about half a minute and one run per line would cost 14 of them at every corner.

* SUPPLIES
vsupply p_vdd 0 {vdd}
vground p_vss 0 0
vfull_supply full_p_vdd 0 {vdd}
vfull_ground full_p_vss 0 0
vlogic vddd 0 {vddd}
vboost_enable boost_enable 0 {vdd}
vdark dark 0 0
vlight light 0 dc 0 ac {1 - excite}

* LUMPED ROW
xperiphery p_vg_pr p_vb_pr p_vadc1 p_vadc2 p_vb_sf p_vref p_von p_voff p_vb_diff p_vb_cmp p_vb_refr p_vdd p_vss
+ vddd vb_pullup boost_enable array_periphery iph={iph}
vexcite_vg_pr p_vg_pr vg_pr dc 0 ac {excite} 0.0
vexcite_vb_pr p_vb_pr vb_pr dc 0 ac {excite} 27.7
vexcite_vadc1 p_vadc1 vadc1 dc 0 ac {excite} 55.4
vexcite_vadc2 p_vadc2 vadc2 dc 0 ac {excite} 83.1
vexcite_vb_sf p_vb_sf vb_sf dc 0 ac {excite} 110.8
vexcite_vref p_vref vref dc 0 ac {excite} 138.5
vexcite_von p_von von dc 0 ac {excite} 166.2
vexcite_voff p_voff voff dc 0 ac {excite} 193.8
vexcite_vb_diff p_vb_diff vb_diff dc 0 ac {excite} 221.5
vexcite_vb_cmp p_vb_cmp vb_cmp dc 0 ac {excite} 249.2
vexcite_vb_refr p_vb_refr vb_refr dc 0 ac {excite} 276.9
vexcite_vdd p_vdd vdd dc 0 ac {excite} 304.6
vexcite_vss p_vss vss dc 0 ac {excite} 332.3
xneighbour neighbour_vg_pr neighbour_vb_pr neighbour_vadc1 neighbour_vadc2 neighbour_vb_sf neighbour_vref
+ neighbour_von neighbour_voff neighbour_vb_diff neighbour_vb_cmp neighbour_vb_refr neighbour_vdd neighbour_vss
+ p_vdd vddd vb_pullup light held_site iph={iph}
xquiet vg_pr_32 vb_pr_32 vadc1_32 vadc2_32 vb_sf_32 vref_32 von_32 voff_32 vb_diff_32 vb_cmp_32 vb_refr_32
+ vdd_32 vss_32 p_vdd vddd vb_pullup dark held_site iph={iph}

* FULL ROW
xfull_periphery full_p_vg_pr full_p_vb_pr full_p_vadc1 full_p_vadc2 full_p_vb_sf full_p_vref full_p_von
+ full_p_voff full_p_vb_diff full_p_vb_cmp full_p_vb_refr full_p_vdd full_p_vss vddd full_vb_pullup boost_enable
+ array_periphery iph={iph}
vfull_excite_vg_pr full_p_vg_pr full_vg_pr dc 0 ac {excite} 0.0
vfull_excite_vb_pr full_p_vb_pr full_vb_pr dc 0 ac {excite} 27.7
vfull_excite_vadc1 full_p_vadc1 full_vadc1 dc 0 ac {excite} 55.4
vfull_excite_vadc2 full_p_vadc2 full_vadc2 dc 0 ac {excite} 83.1
vfull_excite_vb_sf full_p_vb_sf full_vb_sf dc 0 ac {excite} 110.8
vfull_excite_vref full_p_vref full_vref dc 0 ac {excite} 138.5
vfull_excite_von full_p_von full_von dc 0 ac {excite} 166.2
vfull_excite_voff full_p_voff full_voff dc 0 ac {excite} 193.8
vfull_excite_vb_diff full_p_vb_diff full_vb_diff dc 0 ac {excite} 221.5
vfull_excite_vb_cmp full_p_vb_cmp full_vb_cmp dc 0 ac {excite} 249.2
vfull_excite_vb_refr full_p_vb_refr full_vb_refr dc 0 ac {excite} 276.9
vfull_excite_vdd full_p_vdd full_vdd dc 0 ac {excite} 304.6
vfull_excite_vss full_p_vss full_vss dc 0 ac {excite} 332.3
xfull_quiet full_vg_pr_32 full_vb_pr_32 full_vadc1_32 full_vadc2_32 full_vb_sf_32 full_vref_32 full_von_32
+ full_voff_32 full_vb_diff_32 full_vb_cmp_32 full_vb_refr_32 full_vdd_32 full_vss_32 full_p_vdd vddd full_vb_pullup
+ dark held_site iph={iph}

.control
* Each comparison is |lumped - full| / |full| over 10 Hz to 1 MHz. A response under 1 mV a unit of
* light or a volt of line, and a line current under 1 nA a unit of light, is too small to matter and
* is left out.
ac dec 2 10 1meg
let worst = 0

* RESPONSES
* At the neighbour's vph and vo (position 33) and at the quiet pixel's vo.
foreach node vph vo
  let lumped = v(xneighbour.xpixel.{$node})
  let full = v(xfull_neighbour33.xpixel.{$node})
  let counted = abs(full) ge 1e-3
  let error = vecmax(counted * abs(lumped - full) / (abs(full) + 1e-30)) * 100
  echo "neighbour {$node} error_pct $&error"
  let worst = worst * (worst ge error) + error * (error gt worst)
end
let lumped = v(xquiet.xpixel.vo)
let full = v(xfull_quiet.xpixel.vo)
let counted = abs(full) ge 1e-3
let error = vecmax(counted * abs(lumped - full) / (abs(full) + 1e-30)) * 100
echo "quiet vo error_pct $&error"
let worst = worst * (worst ge error) + error * (error gt worst)

* LINES
* Each line's current into the row: its admittance, with every line driven, or its share of the
* neighbours' light.
let light_driven = abs(v(light)[0]) gt 0.5
let floor = 1e-9 * light_driven
foreach line vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr vdd vss
  let lumped = i(vexcite_{$line})
  let full = i(vfull_excite_{$line})
  let counted = abs(full) ge floor
  let error = vecmax(counted * abs(lumped - full) / (abs(full) + 1e-30)) * 100
  echo "{$line} current error_pct $&error"
  let worst = worst * (worst ge error) + error * (error gt worst)
end
* A run in which the full row's neighbour did not answer compared nothing, so it fails.
if vecmax(abs(v(xfull_neighbour33.xpixel.vo))) lt 1e-3
  echo "the full row's neighbour did not answer the drive, so nothing was compared"
  let worst = 1e3
end
echo "lumping_error_pct = $&worst"
.endc
.end
