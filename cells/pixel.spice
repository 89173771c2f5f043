.subckt pixel pd vg_pr vb_pr vadc1 vadc2 vb_sf vref von voff vb_diff vb_cmp vb_refr ack req_on_n req_off_n vdd vss
xphoto pd vph vg_pr vb_pr vdd vss photoreceptor
xpreamp vph vo1 vo vadc1 vadc2 vb_sf vdd vss preamp
xdiff vo vdiff vref rst vb_diff vdd vss differencing
xcmp_on von vdiff on vb_cmp vdd vss comparator
xcmp_off vdiff voff off vb_cmp vdd vss comparator
xhandshake on off ack rst req_on_n req_off_n vb_refr vdd vss handshake

* ESTIMATED WIRE LOADS
* Short local routes inside a 25 um pixel, about 0.1 fF/um on the lower metals.
cw_pd pd vss 0.5f
cw_vph vph vss 1f
cw_vo1 vo1 vss 1f
cw_vo vo vss 3f $ C1 bottom-plate share and the route under the array
cw_vdiff vdiff vss 2f
cw_rst rst vss 2f
cw_on on vss 1f
cw_off off vss 1f
cw_req_on req_on_n vss 2f
cw_req_off req_off_n vss 2f
cw_ack ack vss 2f
.ends pixel
