# Block benches at the crossed corners

Made by `make crossed` on 2026-12-20. signoff sim says: Not a sign-off. Schematic of feedback_amp, req_receiver; runs in build/signoff/crossed_sweep/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| photoreceptor_peaking | at most 1 | 0.40141 | dB | ss_3v6_0c iph=20n | 0 | 0.40141 | met |
| clamp_gain | at least 5, at most 10 | 6.181 | V/V | sf_3v0_70c iph=200p | 6.181 | 6.7492 | met |
| differencing_reset_peaking | at most 1 | 0.88858 | dB | ss_cold_bcs | 0.42528 | 0.88858 | met |
| differencing_hold_peaking | at most 1 | 0.00070763 | dB | ff_hot_wcs | 0.00036153 | 0.00070763 | met |
| hold_anchor_offset | at least -50, at most 50 | 38.135 | mV | ss_3v6_0c | 32.486 | 38.135 | met |
| hold_anchor_corner | at most 0.3 | 0.21129 | Hz | ff_3v0_70c | 0.010996 | 0.21129 | met |
| adaptation_corner | at most 0.1 | 0.053211 | Hz | ff_3v0_70c | 0.037033 | 0.053211 | met on the schematic |
| adaptation_peaking | at most 1 | 4.9162e-10 | dB | sf_3v6_0c | 0 | 4.9162e-10 | met on the schematic |
| gain_2n | at least 50 | 62.345 | V/V | ss_cold_bcs | 62.345 | 65.454 | met on the schematic |
| preamp_gain | at least 7 | 7.8452 | V/V | ss_cold_bcs | 7.8452 | 8.2277 | met on the schematic |
| latency_1n | at most 20 | 2.6483 | us | ff_hot_wcs | 2.4162 | 2.6483 | met on the schematic |
| preamp_alone_gain | at least 7 | 7.8981 | V/V | ss_cold_bcs | 7.8981 | 8.2853 | met |
| comparator_trip | at least -3, at most 3 | 0.122 | mV | sf_3v6_0c vcm=1.17 | 0.097 | 0.122 | met |
| handshake_refractory | at least 3, at most 10 | 7.2878 | us | sf_3v6_0c | 5.8534 | 7.2878 | met |

Every value:

```
row,where,value,unit,netlist
photoreceptor_peaking,ss_3v6_0c iph=20p,0.0,dB,configured
photoreceptor_peaking,ss_3v6_0c iph=200p,0.0,dB,configured
photoreceptor_peaking,ss_3v6_0c iph=2n,0.0,dB,configured
photoreceptor_peaking,ss_3v6_0c iph=20n,0.401407,dB,configured
photoreceptor_peaking,ff_3v0_70c iph=20p,0.0,dB,configured
photoreceptor_peaking,ff_3v0_70c iph=200p,0.0,dB,configured
photoreceptor_peaking,ff_3v0_70c iph=2n,0.0,dB,configured
photoreceptor_peaking,ff_3v0_70c iph=20n,0.0566775,dB,configured
photoreceptor_peaking,sf_3v0_70c iph=20p,0.0,dB,configured
photoreceptor_peaking,sf_3v0_70c iph=200p,0.0,dB,configured
photoreceptor_peaking,sf_3v0_70c iph=2n,0.0,dB,configured
photoreceptor_peaking,sf_3v0_70c iph=20n,0.128346,dB,configured
photoreceptor_peaking,sf_3v6_0c iph=20p,0.0,dB,configured
photoreceptor_peaking,sf_3v6_0c iph=200p,0.0,dB,configured
photoreceptor_peaking,sf_3v6_0c iph=2n,0.0,dB,configured
photoreceptor_peaking,sf_3v6_0c iph=20n,0.25761,dB,configured
photoreceptor_peaking,fs_3v0_70c iph=20p,0.0,dB,configured
photoreceptor_peaking,fs_3v0_70c iph=200p,0.0,dB,configured
photoreceptor_peaking,fs_3v0_70c iph=2n,0.0,dB,configured
photoreceptor_peaking,fs_3v0_70c iph=20n,0.152644,dB,configured
photoreceptor_peaking,fs_3v6_0c iph=20p,0.0,dB,configured
photoreceptor_peaking,fs_3v6_0c iph=200p,0.0,dB,configured
photoreceptor_peaking,fs_3v6_0c iph=2n,0.0,dB,configured
photoreceptor_peaking,fs_3v6_0c iph=20n,0.291555,dB,configured
photoreceptor_peaking,ss_cold_bcs iph=20p,0.0,dB,configured
photoreceptor_peaking,ss_cold_bcs iph=200p,0.0,dB,configured
photoreceptor_peaking,ss_cold_bcs iph=2n,0.0,dB,configured
photoreceptor_peaking,ss_cold_bcs iph=20n,0.148058,dB,configured
photoreceptor_peaking,ff_hot_wcs iph=20p,0.0,dB,configured
photoreceptor_peaking,ff_hot_wcs iph=200p,0.0,dB,configured
photoreceptor_peaking,ff_hot_wcs iph=2n,0.0,dB,configured
photoreceptor_peaking,ff_hot_wcs iph=20n,0.246235,dB,configured
clamp_gain,ss_3v6_0c iph=200p,6.69879,V/V,configured
clamp_gain,ff_3v0_70c iph=200p,6.22097,V/V,configured
clamp_gain,sf_3v0_70c iph=200p,6.18098,V/V,configured
clamp_gain,sf_3v6_0c iph=200p,6.56879,V/V,configured
clamp_gain,fs_3v0_70c iph=200p,6.33935,V/V,configured
clamp_gain,fs_3v6_0c iph=200p,6.74918,V/V,configured
clamp_gain,ss_cold_bcs iph=200p,6.63063,V/V,configured
clamp_gain,ff_hot_wcs iph=200p,6.26567,V/V,configured
differencing_reset_peaking,ss_3v6_0c,0.491154,dB,configured
differencing_reset_peaking,ff_3v0_70c,0.788974,dB,configured
differencing_reset_peaking,sf_3v0_70c,0.604079,dB,configured
differencing_reset_peaking,sf_3v6_0c,0.581522,dB,configured
differencing_reset_peaking,fs_3v0_70c,0.657946,dB,configured
differencing_reset_peaking,fs_3v6_0c,0.648313,dB,configured
differencing_reset_peaking,ss_cold_bcs,0.888576,dB,configured
differencing_reset_peaking,ff_hot_wcs,0.425276,dB,configured
differencing_hold_peaking,ss_3v6_0c,0.00049982,dB,configured
differencing_hold_peaking,ff_3v0_70c,0.000515611,dB,configured
differencing_hold_peaking,sf_3v0_70c,0.000633671,dB,configured
differencing_hold_peaking,sf_3v6_0c,0.000414117,dB,configured
differencing_hold_peaking,fs_3v0_70c,0.000617397,dB,configured
differencing_hold_peaking,fs_3v6_0c,0.00040399,dB,configured
differencing_hold_peaking,ss_cold_bcs,0.000361526,dB,configured
differencing_hold_peaking,ff_hot_wcs,0.000707631,dB,configured
hold_anchor_offset,ss_3v6_0c,38.1351,mV,configured
hold_anchor_offset,ff_3v0_70c,32.4862,mV,configured
hold_anchor_offset,sf_3v0_70c,36.122,mV,configured
hold_anchor_offset,sf_3v6_0c,36.2564,mV,configured
hold_anchor_offset,fs_3v0_70c,33.4912,mV,configured
hold_anchor_offset,fs_3v6_0c,34.0196,mV,configured
hold_anchor_offset,ss_cold_bcs,37.5164,mV,configured
hold_anchor_offset,ff_hot_wcs,32.6493,mV,configured
hold_anchor_corner,ss_3v6_0c,0.01099604,Hz,configured
hold_anchor_corner,ff_3v0_70c,0.2112901,Hz,configured
hold_anchor_corner,sf_3v0_70c,0.187995,Hz,configured
hold_anchor_corner,sf_3v6_0c,0.0119417,Hz,configured
hold_anchor_corner,fs_3v0_70c,0.1901555,Hz,configured
hold_anchor_corner,fs_3v6_0c,0.01180522,Hz,configured
hold_anchor_corner,ss_cold_bcs,0.01342095,Hz,configured
hold_anchor_corner,ff_hot_wcs,0.1737134,Hz,configured
adaptation_corner,ss_3v6_0c,0.0370333,Hz,schematic
adaptation_corner,ff_3v0_70c,0.0532114,Hz,schematic
adaptation_corner,sf_3v0_70c,0.0487031,Hz,schematic
adaptation_corner,sf_3v6_0c,0.0414127,Hz,schematic
adaptation_corner,fs_3v0_70c,0.0460025,Hz,schematic
adaptation_corner,fs_3v6_0c,0.0386341,Hz,schematic
adaptation_corner,ss_cold_bcs,0.0439986,Hz,schematic
adaptation_corner,ff_hot_wcs,0.0467609,Hz,schematic
adaptation_peaking,ss_3v6_0c,3.0572e-10,dB,schematic
adaptation_peaking,ff_3v0_70c,3.10088e-10,dB,schematic
adaptation_peaking,sf_3v0_70c,0.0,dB,schematic
adaptation_peaking,sf_3v6_0c,4.91624e-10,dB,schematic
adaptation_peaking,fs_3v0_70c,1.79676e-10,dB,schematic
adaptation_peaking,fs_3v6_0c,4.26011e-10,dB,schematic
adaptation_peaking,ss_cold_bcs,0.0,dB,schematic
adaptation_peaking,ff_hot_wcs,0.0,dB,schematic
gain_2n,ss_3v6_0c,64.1116,V/V,schematic
gain_2n,ff_3v0_70c,63.9313,V/V,schematic
gain_2n,sf_3v0_70c,63.6371,V/V,schematic
gain_2n,sf_3v6_0c,64.0675,V/V,schematic
gain_2n,fs_3v0_70c,63.9225,V/V,schematic
gain_2n,fs_3v6_0c,64.3599,V/V,schematic
gain_2n,ss_cold_bcs,62.3448,V/V,schematic
gain_2n,ff_hot_wcs,65.4544,V/V,schematic
preamp_gain,ss_3v6_0c,8.05942,V/V,schematic
preamp_gain,ff_3v0_70c,8.04533,V/V,schematic
preamp_gain,sf_3v0_70c,8.00339,V/V,schematic
preamp_gain,sf_3v6_0c,8.05688,V/V,schematic
preamp_gain,fs_3v0_70c,8.03927,V/V,schematic
preamp_gain,fs_3v6_0c,8.09423,V/V,schematic
preamp_gain,ss_cold_bcs,7.84524,V/V,schematic
preamp_gain,ff_hot_wcs,8.2277,V/V,schematic
latency_1n,ss_3v6_0c,2.62364,us,schematic
latency_1n,ff_3v0_70c,2.43983,us,schematic
latency_1n,sf_3v0_70c,2.61717,us,schematic
latency_1n,sf_3v6_0c,2.46876,us,schematic
latency_1n,fs_3v0_70c,2.58942,us,schematic
latency_1n,fs_3v6_0c,2.4394,us,schematic
latency_1n,ss_cold_bcs,2.41624,us,schematic
latency_1n,ff_hot_wcs,2.6483,us,schematic
preamp_alone_gain,ss_3v6_0c,8.11204,V/V,configured
preamp_alone_gain,ff_3v0_70c,8.10192,V/V,configured
preamp_alone_gain,sf_3v0_70c,8.05934,V/V,configured
preamp_alone_gain,sf_3v6_0c,8.10505,V/V,configured
preamp_alone_gain,fs_3v0_70c,8.09597,V/V,configured
preamp_alone_gain,fs_3v6_0c,8.14294,V/V,configured
preamp_alone_gain,ss_cold_bcs,7.89813,V/V,configured
preamp_alone_gain,ff_hot_wcs,8.28529,V/V,configured
comparator_trip,ss_3v6_0c vcm=1.17,0.121,mV,configured
comparator_trip,ss_3v6_0c vcm=1.83,0.106,mV,configured
comparator_trip,ff_3v0_70c vcm=1.17,0.115,mV,configured
comparator_trip,ff_3v0_70c vcm=1.83,0.097,mV,configured
comparator_trip,sf_3v0_70c vcm=1.17,0.117,mV,configured
comparator_trip,sf_3v0_70c vcm=1.83,0.101,mV,configured
comparator_trip,sf_3v6_0c vcm=1.17,0.122,mV,configured
comparator_trip,sf_3v6_0c vcm=1.83,0.107,mV,configured
comparator_trip,fs_3v0_70c vcm=1.17,0.115,mV,configured
comparator_trip,fs_3v0_70c vcm=1.83,0.098,mV,configured
comparator_trip,fs_3v6_0c vcm=1.17,0.117,mV,configured
comparator_trip,fs_3v6_0c vcm=1.83,0.104,mV,configured
comparator_trip,ss_cold_bcs vcm=1.17,0.122,mV,configured
comparator_trip,ss_cold_bcs vcm=1.83,0.106,mV,configured
comparator_trip,ff_hot_wcs vcm=1.17,0.114,mV,configured
comparator_trip,ff_hot_wcs vcm=1.83,0.099,mV,configured
handshake_refractory,ss_3v6_0c,7.0257,us,configured
handshake_refractory,ff_3v0_70c,6.08542,us,configured
handshake_refractory,sf_3v0_70c,6.14966,us,configured
handshake_refractory,sf_3v6_0c,7.28777,us,configured
handshake_refractory,fs_3v0_70c,5.85345,us,configured
handshake_refractory,fs_3v6_0c,6.93915,us,configured
handshake_refractory,ss_cold_bcs,5.93014,us,configured
handshake_refractory,ff_hot_wcs,7.22523,us,configured
```
