* REQUEST LOOP-BACK
* Acknowledges without a clock. ack is high while either active-low request is low, so each request
* resets the pixel, and ack falls again once the pull-up has restored the line.
.subckt loopback_ack req_on_n req_off_n ack vdd vss
xpon ack req_on_n vdd vdd sg13_hv_pmos w=1u l=0.45u $ NAND pull-up, charges 100 fF in a few ns
xpoff ack req_off_n vdd vdd sg13_hv_pmos w=1u l=0.45u $ as xpon
xnon ack req_on_n mid vss sg13_hv_nmos w=1u l=0.45u $ NAND pull-down stack
xnoff mid req_off_n vss vss sg13_hv_nmos w=1u l=0.45u $ as xnon
cack ack vss 100f
.ends loopback_ack
