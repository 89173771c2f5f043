* PHOTODIODE BENCH MODEL
* logi is the log-intensity stimulus, 1 V per e-fold of photocurrent.
* rshot = 2kT/(q*iph) has the current noise 2*q*iph. A resistor whose value uses temper is noiseless in
* ngspice, so its value follows T through tc1 instead. vsense carries that noise current into pd.
.subckt photodiode pd logi vss iph=2n
bphoto pd vss i = {iph}*exp(v(logi, vss))
cjunction pd vss 150f
rshot shot vss {2*1.380649e-23*300.15/(1.602177e-19*iph)} tc1={1/300.15}
vsense shot vss dc 0
fshot vss pd vsense 1
.ends photodiode
