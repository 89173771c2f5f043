.subckt handshake on off ack rst req_on_n req_off_n vb_refr vdd vss

* REFRACTORY NODE
xcharge refr vb_refr vdd vdd sg13_hv_pmos w=0.3u l=8u $ slave of the vb_refr master, about 5 us at 1 nA
xdischarge refr ack vss vss sg13_hv_nmos w=0.6u l=0.45u $ empties refr within a few ns of ack

* RESET DRIVE
xrst_p rst refr vdd vdd sg13_hv_pmos w=0.3u l=1u $ long gate limits the crowbar current on the slow refr ramp
xrst_n rst refr vss vss sg13_hv_nmos w=0.3u l=1u $ as xrst_p
xrstb_p rst_n rst vdd vdd sg13_hv_pmos w=0.3u l=0.45u $ minimum size, one gate pair of load
xrstb_n rst_n rst vss vss sg13_hv_nmos w=0.3u l=0.45u $ minimum size

* REQUEST PULL-DOWNS
xon req_on_n on pull_on vss sg13_hv_nmos w=1u l=0.45u $ sinks tens of uA against the 0.5 uA line load
xon_enable pull_on rst_n vss vss sg13_hv_nmos w=1u l=0.45u $ releases the request while rst is high
xoff req_off_n off pull_off vss sg13_hv_nmos w=1u l=0.45u $ as xon
xoff_enable pull_off rst_n vss vss sg13_hv_nmos w=1u l=0.45u $ as xon_enable
.ends handshake
