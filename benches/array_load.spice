* LUMPED ARRAY LOAD
* One front end (photodiode model, photoreceptor, preamp) stands for every pixel on the lines. Each of
* its pins reaches its line through a 0 V sense source, and an F source beside it draws copies - 1
* times that pin's current from the same line into vss. The load is then exactly copies front ends in
* parallel at DC and in .ac, capacitors included, and holds for extracted netlists too. An instance
* multiplier would scale the MOS devices but not cap_cmim. vss is the return and needs no copy.
* The vadc lines of a 64 x 64 array at 46 um pitch are 64 rows of 1 um Metal2, 2.94 mm each, plus a
* feed along each of two edges, about 194 mm in all. The kit's extraction rules give 18 aF/um2 and
* 35 aF/um of fringe to substrate on each edge (88 aF/um), and a rail 1 um away on each side adds
* 41 aF/um, so a line is taken as 0.18 fF/um, 35 pF.
.subckt array_load vg_pr vb_pr vb_sf vadc1 vadc2 vdd vss copies=4096 iph=2n cline=35p
xphotodiode pd dark vss photodiode iph={iph}
vdark dark vss 0
xphotoreceptor pd vph pin_vg_pr pin_vb_pr pin_vdd vss photoreceptor
xpreamp vph vo1 vo pin_adc1 pin_adc2 pin_sf pin_vdd vss preamp

* PIN SENSES AND COPIES
vsense_vg_pr vg_pr pin_vg_pr 0
vsense_vb_pr vb_pr pin_vb_pr 0
vsense_sf vb_sf pin_sf 0
vsense_adc1 vadc1 pin_adc1 0
vsense_adc2 vadc2 pin_adc2 0
vsense_vdd vdd pin_vdd 0
fcopy_vg_pr vg_pr vss vsense_vg_pr {copies - 1}
fcopy_vb_pr vb_pr vss vsense_vb_pr {copies - 1}
fcopy_sf vb_sf vss vsense_sf {copies - 1}
fcopy_adc1 vadc1 vss vsense_adc1 {copies - 1}
fcopy_adc2 vadc2 vss vsense_adc2 {copies - 1}
fcopy_vdd vdd vss vsense_vdd {copies - 1}

* LINES
cline1 vadc1 vss {cline}
cline2 vadc2 vss {cline}
.ends array_load
