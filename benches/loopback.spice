* REQUEST LOOP-BACK
* Acknowledges without a clock. ack is high while either active-low request is low, so each request
* resets the pixel, and ack falls again once the pull-up has restored the line. hold_n low also holds
* ack high, which is the periphery's duty while boost is on.
.subckt loopback_ack req_on_n req_off_n hold_n ack vdd vss
xpon ack req_on_n vdd vdd sg13_hv_pmos w=1u l=0.45u $ NAND pull-up, charges 100 fF in a few ns
xpoff ack req_off_n vdd vdd sg13_hv_pmos w=1u l=0.45u $ as xpon
xphold ack hold_n vdd vdd sg13_hv_pmos w=1u l=0.45u $ as xpon
xnon ack req_on_n mid vss sg13_hv_nmos w=1.5u l=0.45u $ three-high pull-down stack, 1.5 times wider
xnoff mid req_off_n low vss sg13_hv_nmos w=1.5u l=0.45u $ as xnon
xnhold low hold_n vss vss sg13_hv_nmos w=1.5u l=0.45u $ as xnon
cack ack vss 100f
.ends loopback_ack
