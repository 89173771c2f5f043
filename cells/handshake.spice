.subckt handshake on off ack rst req_on_n req_off_n vb_refr vdd vss

* ACK INVERTER
xack_p ackb ack vdd vdd sg13_hv_pmos w=0.3u l=0.45u $ minimum size, ack has ns edges so its crowbar charge is a few fC
xack_n ackb ack vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum size

* REFRACTORY NODE
xcharge refr vb_refr vdd vdd sg13_hv_pmos w=0.3u l=4u $ slave of the 0.3u/4u vb_refr master (gm/ID 21 to 26 at 0.6 nA), so refr ramps for about 5 us
xdischarge refr ack vss vss sg13_hv_nmos w=0.3u l=0.45u $ empties the few fF of refr within ns of ack

* STAGE 1, REFR TO RST
* refr ramps slowly and rst then falls over about 3 us, as the reset switch was signed off with. Each
* stage on them is starved on its pull-up side by a copy of the vb_refr master, so its crowbar current
* is that copy's few nA.
xset rst ackb vdd vdd sg13_hv_pmos w=0.3u l=0.45u $ raises rst within ns of ack, off through the refractory time
xlimit hold vb_refr vdd vdd sg13_hv_pmos w=0.3u l=1u $ master copy at a quarter of its length, 3.5 to 3.8 nA at every corner
xhold rst refr hold vdd sg13_hv_pmos w=0.3u l=0.45u $ minimum size, turns xlimit off once refr is high, so the idle stage draws nothing
xrst_n rst refr vss vss sg13_hv_nmos w=0.3u l=1u $ outdrives xlimit at refr of 0.42 to 0.60 V (weak inversion, gm/ID 25 to 31), which sets the trip

* STAGE 2, RST TO RST_N
xbuffer_limit hold2 vb_refr vdd vdd sg13_hv_pmos w=0.3u l=1u $ as xlimit
xrstb_p rst_n rst hold2 vdd sg13_hv_pmos w=0.3u l=0.45u $ minimum size behind xbuffer_limit
xrstb_n rst_n rst vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum size, drops rst_n within ns of ack so the requests release at once

* REQUEST PULL-DOWNS
xon req_on_n on pull_on vss sg13_hv_nmos w=1u l=0.45u $ sinks tens of uA against the 0.5 uA line load
xon_enable pull_on rst_n vss vss sg13_hv_nmos w=1u l=0.45u $ releases the request while rst is high
xoff req_off_n off pull_off vss sg13_hv_nmos w=1u l=0.45u $ as xon
xoff_enable pull_off rst_n vss vss sg13_hv_nmos w=1u l=0.45u $ as xon_enable
.ends handshake
