* FEEDBACK AMPLIFIER BIAS
.subckt bias_adaptation vb_fb vdd vss
xfb vb_fb vdd vss nmaster ib=75p w=0.5u l=4u
.ends bias_adaptation

* BOOST LINE
* enable swings 0 to vdd. While it is high the boost line carries the gate voltage of a 3 uA master.
* Otherwise it is held at vss, and the boost devices in the amplifiers sit at VGS = 0 on their master node.
.subckt boost_driver boost enable vdd vss
xmaster bias vdd vss nmaster ib=3u w=1u l=4u
xinvn enable_n enable vss vss sg13_hv_nmos w=0.5u l=0.45u $ logic inverter, minimum length
xinvp enable_n enable vdd vdd sg13_hv_pmos w=1u l=0.45u $ twice the NMOS width for hole mobility
xpassn boost enable bias vss sg13_hv_nmos w=1u l=0.45u $ transmission gate, two amplifier gates of load
xpassp boost enable_n bias vdd sg13_hv_pmos w=2u l=0.45u $ as xpassn
xclear boost enable_n vss vss sg13_hv_nmos w=1u l=0.45u $ holds the line at vss while boost is off
.ends boost_driver
