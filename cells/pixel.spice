.subckt pixel pd vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr ack req_on_n req_off_n vdd vss
xphoto pd vph vg_pr vb_pr vdd vss photoreceptor
xpreamp vph vo1 vo vadc1 vadc2 vb_sf vdd vss preamp
xdiff vo vdiff vref rst vb_diff vdd vss differencing
xcmp_on von vdiff on vb_cmp vdd vss comparator
xcmp_off vdiff voff off vb_cmp vdd vss comparator
xhandshake on off ack rst req_on_n req_off_n vb_refr vdd vss handshake
.ends pixel
