# Every row of the channel on the schematics

Made by `make schematic` on 2026-12-20. signoff sim says: Not a sign-off. Schematic of pixel, req_receiver, photoreceptor, preamp, feedback_amp and 2 more; runs in build/signoff/schematic/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain from vph to vdiff at 2 nA, small transient steps after reset | at least 50 | 62.752 | V/V | ss_cold | 62.752 | 65.769 | met on the schematic |
| ON threshold in natural-log contrast, VthetaR set for 0.20 at typical | at least 0.12, at most 0.32 | 0.18105 |  | ff_hot | 0.18105 | 0.23665 | met on the schematic |
| OFF threshold in natural-log contrast, VthetaR set for 0.20 at typical | at least 0.12, at most 0.32 | 0.17252 |  | ff_hot | 0.17252 | 0.22428 | met on the schematic |
| untrimmed ON threshold sigma, fixed-seed mismatch at typical | at most 0.03 | 0.0054064 |  | tt, sigma of 30 samples | 0.0054064 | 0.0054064 | met on the schematic |
| untrimmed OFF threshold sigma, fixed-seed mismatch at typical | at most 0.03 | 0.0054489 |  | tt, sigma of 30 samples | 0.0054489 | 0.0054489 | met on the schematic |
| +0.5 log-contrast step at 1 nA to the request | at most 20 | 2.5618 | us | ss_hot | 2.2006 | 2.5618 | met on the schematic |
| input-referred noise in log-intensity units at 200 pA, 1 Hz to 1 MHz, estimated from .noise | at most 0.04 | 0.013825 |  | ff_hot temp=70 | 0.013461 | 0.013825 | met on the schematic |
| static supply current of the pixel without events | at most 2.5 | 1.4342 | uA | tt | 1.4342 | 1.4342 | met on the schematic |
| stretch noise at 200 pA | at most 0.025 | 0.013825 |  | ff_hot temp=70 | 0.013461 | 0.013825 | met on the schematic (stretch) |
| stretch latency, +0.5 step at 10 nA | at most 5 | 2.1067 | us | ss_cold | 1.7282 | 2.1067 | met on the schematic (stretch) |
| ON events during a +1.0 log ramp | at least 3, at most 9 | 4 |  | tt iph=20p | 4 | 4 | met on the schematic |
| OFF events during a -1.0 log ramp | at least 3, at most 9 | 4 |  | tt iph=20p | 4 | 5 | met on the schematic |
| events of the wrong sign, or during the holds | at most 0 | 0 |  | tt iph=20p | 0 | 0 | met on the schematic |
| ON events during a +1.0 log ramp | at least 3, at most 9 | 4 |  | tt iph=20p | 4 | 5 | met on the schematic |
| OFF events during a -1.0 log ramp | at least 3, at most 9 | 4 |  | tt iph=20p | 4 | 6 | met on the schematic |
| events of the wrong sign, or during the holds | at most 0 | 0 |  | tt iph=20p | 0 | 0 | met on the schematic |
| measured dtheta/dVthetaR against 1/(A_T UT) with the measured gain | at least 0.9, at most 1.1 | 0.99972 |  | tt | 0.99972 | 0.99972 | met on the schematic |
| measured dtheta/dVthetaR against 1/(A_T UT) with the measured gain | at least 0.9, at most 1.1 | 1.0269 |  | tt | 1.0269 | 1.0269 | met on the schematic |
| closed-loop peaking from photocurrent to vph | at most 1 | 0.29073 | dB | ss_cold iph=20n | 0 | 0.29073 | met on the schematic |
| differencing amplifier in unity feedback during reset | at most 1 | 0.26373 | dB | ff_hot | 0.16645 | 0.26373 | met on the schematic |
| differencing stage with C1 and C2 after reset | at most 1 | 0.00060488 | dB | ss_hot | 0.00039593 | 0.00060488 | met on the schematic |
| worse of the two adaptation loops | at most 1 | 3.4871e-09 | dB | ss_hot | 2.6704e-11 | 3.4871e-09 | met on the schematic |
| higher of the two adaptation loop corners, a decade below the 1 Hz edge of the noise band | at most 0.1 | 0.057153 | Hz | ff_hot | 0.036001 | 0.057153 | met on the schematic |
| supply ramp to vadc1 and vadc2 within 5 mV of their final values | at most 100 | 5.1115 | ms | ff_hot | 3.1727 | 5.1115 | met on the schematic |
| requests still held at the end of the start-up run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| photoreceptor slope within 5% of UT from 20 pA to 20 nA, from a DC sweep to 60 nA | at most 5 | 3.1631 | % | ff_hot | 1.3708 | 3.1631 | met on the schematic |
| gain of a pixel at a third and at three times the mean photocurrent | at least 50 | 57.945 | V/V | tt iph=6n | 57.945 | 70.433 | met on the schematic |
| preamplifier gain from vph to vo at the mean photocurrent | at least 7 | 7.8461 | V/V | ss_cold | 7.8461 | 8.2228 | met on the schematic |
| vdiff - vref at the operating point of the noise bench | at least -50, at most 50 | 37.528 | mV | ss_hot temp=70 | 32.623 | 37.528 | met on the schematic |
| high-pass corner left by the held reset switch in the noise bench | at most 0.3 | 0.21632 | Hz | ff_hot temp=70 | 0.17567 | 0.21632 | met on the schematic |
| vdiff - vref at the operating point of the hold-state loop bench | at least -50, at most 50 | 39.59 | mV | ss_cold | 32.572 | 39.59 | met on the schematic |
| high-pass corner left by the held reset switch in the hold-state loop bench | at most 0.3 | 0.21642 | Hz | ff_hot | 0.011023 | 0.21642 | met on the schematic |
| highest level that reaches aer_rx from the request receivers, above vddd | at most 10 | 2.0199 | % | tt iph=20n | 1.9522 | 2.0199 | met on the schematic |
| clamp amplifier gain of the photoreceptor at 200 pA | at least 5, at most 10 | 6.266 | V/V | ff_hot iph=200p temp=70 | 6.266 | 6.3021 | met on the schematic |
| largest vdiff excursion, in log contrast, within 2 ms of constant light after one acknowledged reset at 20 pA | at most 0.05 | 0.0036473 |  | ff_hot iph=20p | 0.0024509 | 0.0036473 | met on the schematic |
| requests within 2 ms of constant light after one acknowledged reset at 20 pA | at most 0 | 0 |  | tt iph=20p | 0 | 0 | met on the schematic |

Every value:

```
row,where,value,unit,netlist
gain_2n,tt,64.5301,V/V,schematic
gain_2n,ss_cold,62.7521,V/V,schematic
gain_2n,ss_hot,63.9204,V/V,schematic
gain_2n,ff_hot,65.7694,V/V,schematic
threshold_on,tt,0.209979,,schematic
threshold_on,ss_cold,0.236648,,schematic
threshold_on,ss_hot,0.185547,,schematic
threshold_on,ff_hot,0.181047,,schematic
threshold_off,tt,0.199385,,schematic
threshold_off,ss_cold,0.224281,,schematic
threshold_off,ss_hot,0.177843,,schematic
threshold_off,ff_hot,0.17252,,schematic
threshold_sigma_on,"tt, sigma of 30 samples",0.005406388522084234,,schematic
threshold_sigma_off,"tt, sigma of 30 samples",0.005448944409531164,,schematic
latency_1n,tt,2.30416,us,schematic
latency_1n,ss_cold,2.48714,us,schematic
latency_1n,ss_hot,2.56183,us,schematic
latency_1n,ff_hot,2.2006,us,schematic
noise_200p,tt temp=70,0.0136353,,schematic
noise_200p,ss_hot temp=70,0.0134612,,schematic
noise_200p,ff_hot temp=70,0.0138253,,schematic
idle_current,tt,1.43424,uA,schematic
noise_200p_stretch,tt temp=70,0.0136353,,schematic
noise_200p_stretch,ss_hot temp=70,0.0134612,,schematic
noise_200p_stretch,ff_hot temp=70,0.0138253,,schematic
latency_10n_stretch,tt,1.89056,us,schematic
latency_10n_stretch,ss_cold,2.10668,us,schematic
latency_10n_stretch,ss_hot,2.08367,us,schematic
latency_10n_stretch,ff_hot,1.72816,us,schematic
ramp_on_typical,tt iph=20p,4.0,,schematic
ramp_on_typical,tt iph=2n,4.0,,schematic
ramp_on_typical,tt iph=20n,4.0,,schematic
ramp_off_typical,tt iph=20p,4.0,,schematic
ramp_off_typical,tt iph=2n,4.0,,schematic
ramp_off_typical,tt iph=20n,5.0,,schematic
ramp_wrong_typical,tt iph=20p,0.0,,schematic
ramp_wrong_typical,tt iph=2n,0.0,,schematic
ramp_wrong_typical,tt iph=20n,0.0,,schematic
ramp_on,tt iph=20p,4.0,,schematic
ramp_on,tt iph=2n,4.0,,schematic
ramp_on,tt iph=20n,4.0,,schematic
ramp_on,ss_cold iph=20p,4.0,,schematic
ramp_on,ss_cold iph=2n,4.0,,schematic
ramp_on,ss_cold iph=20n,4.0,,schematic
ramp_on,ss_hot iph=20p,5.0,,schematic
ramp_on,ss_hot iph=2n,5.0,,schematic
ramp_on,ss_hot iph=20n,5.0,,schematic
ramp_on,ff_hot iph=20p,5.0,,schematic
ramp_on,ff_hot iph=2n,5.0,,schematic
ramp_on,ff_hot iph=20n,5.0,,schematic
ramp_off,tt iph=20p,4.0,,schematic
ramp_off,tt iph=2n,4.0,,schematic
ramp_off,tt iph=20n,5.0,,schematic
ramp_off,ss_cold iph=20p,4.0,,schematic
ramp_off,ss_cold iph=2n,4.0,,schematic
ramp_off,ss_cold iph=20n,4.0,,schematic
ramp_off,ss_hot iph=20p,5.0,,schematic
ramp_off,ss_hot iph=2n,5.0,,schematic
ramp_off,ss_hot iph=20n,6.0,,schematic
ramp_off,ff_hot iph=20p,5.0,,schematic
ramp_off,ff_hot iph=2n,5.0,,schematic
ramp_off,ff_hot iph=20n,6.0,,schematic
ramp_wrong,tt iph=20p,0.0,,schematic
ramp_wrong,tt iph=2n,0.0,,schematic
ramp_wrong,tt iph=20n,0.0,,schematic
ramp_wrong,ss_cold iph=20p,0.0,,schematic
ramp_wrong,ss_cold iph=2n,0.0,,schematic
ramp_wrong,ss_cold iph=20n,0.0,,schematic
ramp_wrong,ss_hot iph=20p,0.0,,schematic
ramp_wrong,ss_hot iph=2n,0.0,,schematic
ramp_wrong,ss_hot iph=20n,0.0,,schematic
ramp_wrong,ff_hot iph=20p,0.0,,schematic
ramp_wrong,ff_hot iph=2n,0.0,,schematic
ramp_wrong,ff_hot iph=20n,0.0,,schematic
threshold_slope_on,tt,0.99972,,schematic
threshold_slope_off,tt,1.02687,,schematic
photoreceptor_peaking,tt iph=20p,0.0,dB,schematic
photoreceptor_peaking,tt iph=200p,0.0,dB,schematic
photoreceptor_peaking,tt iph=2n,0.0,dB,schematic
photoreceptor_peaking,tt iph=20n,0.140813,dB,schematic
photoreceptor_peaking,ss_cold iph=20p,0.0,dB,schematic
photoreceptor_peaking,ss_cold iph=200p,0.0,dB,schematic
photoreceptor_peaking,ss_cold iph=2n,0.0,dB,schematic
photoreceptor_peaking,ss_cold iph=20n,0.290734,dB,schematic
photoreceptor_peaking,ss_hot iph=20p,0.0,dB,schematic
photoreceptor_peaking,ss_hot iph=200p,0.0,dB,schematic
photoreceptor_peaking,ss_hot iph=2n,0.0,dB,schematic
photoreceptor_peaking,ss_hot iph=20n,0.171507,dB,schematic
photoreceptor_peaking,ff_hot iph=20p,0.0,dB,schematic
photoreceptor_peaking,ff_hot iph=200p,0.0,dB,schematic
photoreceptor_peaking,ff_hot iph=2n,0.0,dB,schematic
photoreceptor_peaking,ff_hot iph=20n,0.0221891,dB,schematic
differencing_reset_peaking,tt,0.21559,dB,schematic
differencing_reset_peaking,ss_cold,0.205562,dB,schematic
differencing_reset_peaking,ss_hot,0.166448,dB,schematic
differencing_reset_peaking,ff_hot,0.263734,dB,schematic
differencing_hold_peaking,tt,0.000396462,dB,schematic
differencing_hold_peaking,ss_cold,0.000400209,dB,schematic
differencing_hold_peaking,ss_hot,0.000604881,dB,schematic
differencing_hold_peaking,ff_hot,0.000395931,dB,schematic
adaptation_peaking,tt,2.67039e-11,dB,schematic
adaptation_peaking,ss_cold,4.98852e-10,dB,schematic
adaptation_peaking,ss_hot,3.48709e-09,dB,schematic
adaptation_peaking,ff_hot,2.60311e-09,dB,schematic
adaptation_corner,tt,0.0433371,Hz,schematic
adaptation_corner,ss_cold,0.0360007,Hz,schematic
adaptation_corner,ss_hot,0.0434272,Hz,schematic
adaptation_corner,ff_hot,0.057153,Hz,schematic
startup_settle,tt,4.46367,ms,schematic
startup_settle,ss_cold,3.17271,ms,schematic
startup_settle,ss_hot,3.31834,ms,schematic
startup_settle,ff_hot,5.1115,ms,schematic
startup_stuck,tt,0.0,,schematic
startup_stuck,ss_cold,0.0,,schematic
startup_stuck,ss_hot,0.0,,schematic
startup_stuck,ff_hot,0.0,,schematic
vph_slope,tt,1.77775,%,schematic
vph_slope,ss_cold,2.04656,%,schematic
vph_slope,ss_hot,1.37083,%,schematic
vph_slope,ff_hot,3.16309,%,schematic
gain_intrascene,tt iph=0.67n,70.433,V/V,schematic
gain_intrascene,tt iph=6n,57.9453,V/V,schematic
preamp_gain,tt,8.06801,V/V,schematic
preamp_gain,ss_cold,7.84609,V/V,schematic
preamp_gain,ss_hot,7.99187,V/V,schematic
preamp_gain,ff_hot,8.22282,V/V,schematic
noise_anchor_offset,tt temp=70,34.7427,mV,schematic
noise_anchor_offset,ss_hot temp=70,37.5284,mV,schematic
noise_anchor_offset,ff_hot temp=70,32.6235,mV,schematic
noise_anchor_corner,tt temp=70,0.193729,Hz,schematic
noise_anchor_corner,ss_hot temp=70,0.1756687,Hz,schematic
noise_anchor_corner,ff_hot temp=70,0.2163201,Hz,schematic
hold_anchor_offset,tt,36.2323,mV,schematic
hold_anchor_offset,ss_cold,39.59,mV,schematic
hold_anchor_offset,ss_hot,37.4303,mV,schematic
hold_anchor_offset,ff_hot,32.5724,mV,schematic
hold_anchor_corner,tt,0.03005854,Hz,schematic
hold_anchor_corner,ss_cold,0.01102333,Hz,schematic
hold_anchor_corner,ss_hot,0.1761941,Hz,schematic
hold_anchor_corner,ff_hot,0.2164188,Hz,schematic
request_logic_level,tt iph=20p,1.95217,%,schematic
request_logic_level,tt iph=2n,1.95742,%,schematic
request_logic_level,tt iph=20n,2.01992,%,schematic
clamp_gain,tt iph=200p temp=70,6.28468,V/V,schematic
clamp_gain,ss_hot iph=200p temp=70,6.30207,V/V,schematic
clamp_gain,ff_hot iph=200p temp=70,6.26599,V/V,schematic
reset_kick,tt iph=20p,0.00279697,,schematic
reset_kick,ss_cold iph=20p,0.00245091,,schematic
reset_kick,ss_hot iph=20p,0.00302121,,schematic
reset_kick,ff_hot iph=20p,0.00364727,,schematic
reset_kick_requests,tt iph=20p,0.0,,schematic
reset_kick_requests,ss_cold iph=20p,0.0,,schematic
reset_kick_requests,ss_hot iph=20p,0.0,,schematic
reset_kick_requests,ff_hot iph=20p,0.0,,schematic
```
