# Every row of the channel on the schematics

Made by `make schematic` on 2026-12-21. signoff sim says: Not a sign-off. Schematic of pixel, req_receiver, photoreceptor, preamp, feedback_amp and 2 more; runs in build/signoff/schematic/spec

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| gain from vph to vdiff at 2 nA, small transient steps after reset | at least 50 | 61.24 | V/V | ss_cold | 61.24 | 64.366 | met on the schematic |
| ON threshold in natural-log contrast, VthetaR set for 0.20 at typical | at least 0.12, at most 0.32 | 0.18598 |  | ff_hot | 0.18598 | 0.24321 | met on the schematic |
| OFF threshold in natural-log contrast, VthetaR set for 0.20 at typical | at least 0.12, at most 0.32 | 0.17623 |  | ff_hot | 0.17623 | 0.23014 | met on the schematic |
| untrimmed ON threshold sigma, fixed-seed mismatch at typical | at most 0.03 |  |  |  |  |  | not measured |
| untrimmed OFF threshold sigma, fixed-seed mismatch at typical | at most 0.03 |  |  |  |  |  | not measured |
| +0.5 log-contrast step at 1 nA to the request | at most 20 | 2.8697 | us | ss_hot | 2.4978 | 2.8697 | met on the schematic |
| input-referred noise in log-intensity units at 200 pA, 1 Hz to 1 MHz, estimated from .noise | at most 0.04 | 0.013008 |  | ff_hot temp=70 | 0.012809 | 0.013008 | met on the schematic |
| static supply current of the pixel without events | at most 2.5 | 1.383 | uA | tt | 1.383 | 1.383 | met on the schematic |
| stretch noise at 200 pA | at most 0.025 | 0.013008 |  | ff_hot temp=70 | 0.012809 | 0.013008 | met on the schematic (stretch) |
| stretch latency, +0.5 step at 10 nA | at most 5 | 2.4291 | us | ss_cold | 1.9937 | 2.4291 | met on the schematic (stretch) |
| ON events during a +1.0 log ramp | at least 3, at most 9 | 4 |  | tt iph=20p | 4 | 4 | met on the schematic |
| OFF events during a -1.0 log ramp | at least 3, at most 9 | 4 |  | tt iph=20p | 4 | 5 | met on the schematic |
| events of the wrong sign, or during the holds | at most 0 | 0 |  | tt iph=20p | 0 | 0 | met on the schematic |
| ON events during a +1.0 log ramp | at least 3, at most 9 | 3 |  | ss_cold iph=20p | 3 | 5 | met on the schematic |
| OFF events during a -1.0 log ramp | at least 3, at most 9 | 4 |  | tt iph=20p | 4 | 6 | met on the schematic |
| events of the wrong sign, or during the holds | at most 0 | 0 |  | tt iph=20p | 0 | 0 | met on the schematic |
| measured dtheta/dVthetaR against 1/(A_T UT) with the measured gain | at least 0.9, at most 1.1 | 1.0121 |  | tt | 1.0121 | 1.0121 | met on the schematic |
| measured dtheta/dVthetaR against 1/(A_T UT) with the measured gain | at least 0.9, at most 1.1 | 1.0311 |  | tt | 1.0311 | 1.0311 | met on the schematic |
| closed-loop peaking from photocurrent to vph | at most 1 | 0.24988 | dB | ss_cold iph=20n | 0 | 0.24988 | met on the schematic |
| differencing amplifier in unity feedback during reset | at most 1 | 0.26373 | dB | ff_hot | 0.16645 | 0.26373 | met on the schematic |
| differencing stage with C1 and C2 after reset | at most 1 | 0.00060487 | dB | ss_hot | 0.00039594 | 0.00060487 | met on the schematic |
| worse of the two adaptation loops | at most 1 | 4.2519e-09 | dB | ss_hot | 3.6691e-10 | 4.2519e-09 | met on the schematic |
| higher of the two adaptation loop corners, a decade below the 1 Hz edge of the noise band | at most 0.1 | 0.056085 | Hz | ff_hot | 0.035129 | 0.056085 | met on the schematic |
| supply ramp to vadc1 and vadc2 within 5 mV of their final values | at most 100 | 5.1891 | ms | ff_hot | 3.8674 | 5.1891 | met on the schematic |
| requests still held at the end of the start-up run | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| photoreceptor slope within 5% of UT from 20 pA to 20 nA, from a DC sweep to 60 nA | at most 5 | 3.2493 | % | ff_hot | 1.3658 | 3.2493 | met on the schematic |
| gain of a pixel at a third and at three times the mean photocurrent | at least 50 | 56.335 | V/V | tt iph=6n | 56.335 | 68.992 | met on the schematic |
| preamplifier gain from vph to vo at the mean photocurrent | at least 7 | 7.6573 | V/V | ss_cold | 7.6573 | 8.0476 | met on the schematic |
| vdiff - vref at the operating point of the noise bench | at least -50, at most 50 | 37.463 | mV | ss_hot temp=70 | 32.659 | 37.463 | met on the schematic |
| high-pass corner left by the held reset switch in the noise bench | at most 0.3 | 0.21609 | Hz | ff_hot temp=70 | 0.17603 | 0.21609 | met on the schematic |
| vdiff - vref at the operating point of the hold-state loop bench | at least -50, at most 50 | 39.734 | mV | ss_cold | 32.614 | 39.734 | met on the schematic |
| high-pass corner left by the held reset switch in the hold-state loop bench | at most 0.3 | 0.21614 | Hz | ff_hot | 0.011001 | 0.21614 | met on the schematic |
| highest level that reaches aer_rx from the request receivers, above vddd | at most 10 | 2.0289 | % | tt iph=20n | 1.9495 | 2.0289 | met on the schematic |
| clamp amplifier gain of the photoreceptor at 200 pA | at least 5, at most 10 | 6.2062 | V/V | ff_hot iph=200p temp=70 | 6.2062 | 6.2547 | met on the schematic |
| largest vdiff excursion, in log contrast, within 2 ms of constant light after one acknowledged reset at 20 pA | at most 0.05 | 0.0046254 |  | ff_hot iph=20p | 0.0030739 | 0.0046254 | met on the schematic |
| requests within 2 ms of constant light after one acknowledged reset at 20 pA | at most 0 | 0 |  | tt iph=20p | 0 | 0 | met on the schematic |
| phase margin of the photoreceptor loop, from its closed-loop response, beside its peaking row | at least 45 | 60.09 | deg | ss_cold iph=20n | 60.09 | 89.84 | met on the schematic |
| phase margin of the differencing amplifier in reset (unity feedback), beside its peaking row | at least 45 | 59.128 | deg | ff_hot | 59.128 | 60.437 | met on the schematic |
| phase margin of adaptation loop 1, beside the adaptation peaking row | at least 45 | 89.959 | deg | tt | 89.959 | 90.012 | met on the schematic |
| phase margin of adaptation loop 2, beside the adaptation peaking row | at least 45 | 89.957 | deg | tt | 89.957 | 90.058 | met on the schematic |
| phase margin of the vadc1 buffer, the array on its line at a tenth, one and ten times the mean, and one pixel alone | at least 45 | 83.73 | deg | ss_cold | 83.73 | 83.97 | met on the schematic |
| phase margin of the vadc2 buffer, the array on its line at a tenth, one and ten times the mean, and one pixel alone | at least 45 | 83.083 | deg | tt | 83.083 | 83.376 | met on the schematic |

Every value:

```
row,where,value,unit,netlist
gain_2n,tt,63.0286,V/V,schematic
gain_2n,ss_cold,61.2402,V/V,schematic
gain_2n,ss_hot,62.6169,V/V,schematic
gain_2n,ff_hot,64.3656,V/V,schematic
threshold_on,tt,0.216222,,schematic
threshold_on,ss_cold,0.243213,,schematic
threshold_on,ss_hot,0.190716,,schematic
threshold_on,ff_hot,0.185983,,schematic
threshold_off,tt,0.204485,,schematic
threshold_off,ss_cold,0.230137,,schematic
threshold_off,ss_hot,0.181916,,schematic
threshold_off,ff_hot,0.17623,,schematic
latency_1n,tt,2.61998,us,schematic
latency_1n,ss_cold,2.82754,us,schematic
latency_1n,ss_hot,2.86975,us,schematic
latency_1n,ff_hot,2.49783,us,schematic
noise_200p,tt temp=70,0.0129053,,schematic
noise_200p,ss_hot temp=70,0.0128089,,schematic
noise_200p,ff_hot temp=70,0.0130081,,schematic
idle_current,tt,1.38301,uA,schematic
noise_200p_stretch,tt temp=70,0.0129053,,schematic
noise_200p_stretch,ss_hot temp=70,0.0128089,,schematic
noise_200p_stretch,ff_hot temp=70,0.0130081,,schematic
latency_10n_stretch,tt,2.18531,us,schematic
latency_10n_stretch,ss_cold,2.42912,us,schematic
latency_10n_stretch,ss_hot,2.37069,us,schematic
latency_10n_stretch,ff_hot,1.99371,us,schematic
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
ramp_on,ss_cold iph=20p,3.0,,schematic
ramp_on,ss_cold iph=2n,3.0,,schematic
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
ramp_off,ss_hot iph=20n,5.0,,schematic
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
threshold_slope_on,tt,1.01214,,schematic
threshold_slope_off,tt,1.0311,,schematic
photoreceptor_peaking,tt iph=20p,0.0,dB,schematic
photoreceptor_peaking,tt iph=200p,0.0,dB,schematic
photoreceptor_peaking,tt iph=2n,0.0,dB,schematic
photoreceptor_peaking,tt iph=20n,0.108021,dB,schematic
photoreceptor_peaking,ss_cold iph=20p,0.0,dB,schematic
photoreceptor_peaking,ss_cold iph=200p,0.0,dB,schematic
photoreceptor_peaking,ss_cold iph=2n,0.0,dB,schematic
photoreceptor_peaking,ss_cold iph=20n,0.249877,dB,schematic
photoreceptor_peaking,ss_hot iph=20p,0.0,dB,schematic
photoreceptor_peaking,ss_hot iph=200p,0.0,dB,schematic
photoreceptor_peaking,ss_hot iph=2n,0.0,dB,schematic
photoreceptor_peaking,ss_hot iph=20n,0.141593,dB,schematic
photoreceptor_peaking,ff_hot iph=20p,0.0,dB,schematic
photoreceptor_peaking,ff_hot iph=200p,0.0,dB,schematic
photoreceptor_peaking,ff_hot iph=2n,0.0,dB,schematic
photoreceptor_peaking,ff_hot iph=20n,0.00907849,dB,schematic
differencing_reset_peaking,tt,0.21559,dB,schematic
differencing_reset_peaking,ss_cold,0.205562,dB,schematic
differencing_reset_peaking,ss_hot,0.166448,dB,schematic
differencing_reset_peaking,ff_hot,0.263734,dB,schematic
differencing_hold_peaking,tt,0.00039646,dB,schematic
differencing_hold_peaking,ss_cold,0.000400232,dB,schematic
differencing_hold_peaking,ss_hot,0.000604874,dB,schematic
differencing_hold_peaking,ff_hot,0.000395937,dB,schematic
adaptation_peaking,tt,3.8473e-10,dB,schematic
adaptation_peaking,ss_cold,3.66908e-10,dB,schematic
adaptation_peaking,ss_hot,4.25194e-09,dB,schematic
adaptation_peaking,ff_hot,3.53584e-09,dB,schematic
adaptation_corner,tt,0.0423745,Hz,schematic
adaptation_corner,ss_cold,0.0351285,Hz,schematic
adaptation_corner,ss_hot,0.0425856,Hz,schematic
adaptation_corner,ff_hot,0.0560847,Hz,schematic
startup_settle,tt,4.80004,ms,schematic
startup_settle,ss_cold,4.00067,ms,schematic
startup_settle,ss_hot,3.86739,ms,schematic
startup_settle,ff_hot,5.18906,ms,schematic
startup_stuck,tt,0.0,,schematic
startup_stuck,ss_cold,0.0,,schematic
startup_stuck,ss_hot,0.0,,schematic
startup_stuck,ff_hot,0.0,,schematic
vph_slope,tt,1.77172,%,schematic
vph_slope,ss_cold,2.04042,%,schematic
vph_slope,ss_hot,1.36582,%,schematic
vph_slope,ff_hot,3.24933,%,schematic
gain_intrascene,tt iph=0.67n,68.9915,V/V,schematic
gain_intrascene,tt iph=6n,56.3353,V/V,schematic
preamp_gain,tt,7.88051,V/V,schematic
preamp_gain,ss_cold,7.65731,V/V,schematic
preamp_gain,ss_hot,7.82927,V/V,schematic
preamp_gain,ff_hot,8.0476,V/V,schematic
noise_anchor_offset,tt temp=70,34.8694,mV,schematic
noise_anchor_offset,ss_hot temp=70,37.4628,mV,schematic
noise_anchor_offset,ff_hot temp=70,32.6594,mV,schematic
noise_anchor_corner,tt temp=70,0.192984,Hz,schematic
noise_anchor_corner,ss_hot temp=70,0.1760319,Hz,schematic
noise_anchor_corner,ff_hot temp=70,0.2160866,Hz,schematic
hold_anchor_offset,tt,36.2221,mV,schematic
hold_anchor_offset,ss_cold,39.7343,mV,schematic
hold_anchor_offset,ss_hot,37.3677,mV,schematic
hold_anchor_offset,ff_hot,32.6136,mV,schematic
hold_anchor_corner,tt,0.03006651,Hz,schematic
hold_anchor_corner,ss_cold,0.0110014,Hz,schematic
hold_anchor_corner,ss_hot,0.1765483,Hz,schematic
hold_anchor_corner,ff_hot,0.2161388,Hz,schematic
request_logic_level,tt iph=20p,1.95117,%,schematic
request_logic_level,tt iph=2n,1.9495,%,schematic
request_logic_level,tt iph=20n,2.02892,%,schematic
clamp_gain,tt iph=200p temp=70,6.23144,V/V,schematic
clamp_gain,ss_hot iph=200p temp=70,6.25472,V/V,schematic
clamp_gain,ff_hot iph=200p temp=70,6.20619,V/V,schematic
reset_kick,tt iph=20p,0.00355333,,schematic
reset_kick,ss_cold iph=20p,0.00307394,,schematic
reset_kick,ss_hot iph=20p,0.00404788,,schematic
reset_kick,ff_hot iph=20p,0.00462545,,schematic
reset_kick_requests,tt iph=20p,0.0,,schematic
reset_kick_requests,ss_cold iph=20p,0.0,,schematic
reset_kick_requests,ss_hot iph=20p,0.0,,schematic
reset_kick_requests,ff_hot iph=20p,0.0,,schematic
photoreceptor_phase_margin,tt iph=20p,89.7996,deg,schematic
photoreceptor_phase_margin,tt iph=200p,87.9295,deg,schematic
photoreceptor_phase_margin,tt iph=2n,73.5519,deg,schematic
photoreceptor_phase_margin,tt iph=20n,61.957,deg,schematic
photoreceptor_phase_margin,ss_cold iph=20p,89.7637,deg,schematic
photoreceptor_phase_margin,ss_cold iph=200p,87.5646,deg,schematic
photoreceptor_phase_margin,ss_cold iph=2n,71.299,deg,schematic
photoreceptor_phase_margin,ss_cold iph=20n,60.0903,deg,schematic
photoreceptor_phase_margin,ss_hot iph=20p,89.7953,deg,schematic
photoreceptor_phase_margin,ss_hot iph=200p,87.861,deg,schematic
photoreceptor_phase_margin,ss_hot iph=2n,73.0701,deg,schematic
photoreceptor_phase_margin,ss_hot iph=20n,61.4959,deg,schematic
photoreceptor_phase_margin,ff_hot iph=20p,89.8399,deg,schematic
photoreceptor_phase_margin,ff_hot iph=200p,88.2882,deg,schematic
photoreceptor_phase_margin,ff_hot iph=2n,75.9221,deg,schematic
photoreceptor_phase_margin,ff_hot iph=20n,64.2364,deg,schematic
differencing_reset_phase_margin,tt,59.8555,deg,schematic
differencing_reset_phase_margin,ss_cold,60.1614,deg,schematic
differencing_reset_phase_margin,ss_hot,60.4367,deg,schematic
differencing_reset_phase_margin,ff_hot,59.1284,deg,schematic
adaptation_phase_margin_1,tt,89.9586,deg,schematic
adaptation_phase_margin_1,ss_cold,89.9612,deg,schematic
adaptation_phase_margin_1,ss_hot,90.0118,deg,schematic
adaptation_phase_margin_1,ff_hot,90.0018,deg,schematic
adaptation_phase_margin_2,tt,89.9575,deg,schematic
adaptation_phase_margin_2,ss_cold,89.9622,deg,schematic
adaptation_phase_margin_2,ss_hot,90.0104,deg,schematic
adaptation_phase_margin_2,ff_hot,90.0584,deg,schematic
adaptation_buffer_phase_margin_1,tt,83.7869,deg,schematic
adaptation_buffer_phase_margin_1,ss_cold,83.7301,deg,schematic
adaptation_buffer_phase_margin_1,ss_hot,83.895,deg,schematic
adaptation_buffer_phase_margin_1,ff_hot,83.9699,deg,schematic
adaptation_buffer_phase_margin_2,tt,83.0834,deg,schematic
adaptation_buffer_phase_margin_2,ss_cold,83.1376,deg,schematic
adaptation_buffer_phase_margin_2,ss_hot,83.3764,deg,schematic
adaptation_buffer_phase_margin_2,ff_hot,83.1582,deg,schematic
```
