# Pixel model alone

Made by `make model` from the parameters that the model bench measured on the transistors:

- typical (build/signoff/model_tt/spec/model/tt/model_params.txt): A_T 62.65, ON and OFF thresholds 0.2106 and 0.1968, k_bw 2.625e+14 Hz/A, f2 2.724e+06 Hz, chain pole 5.432e+04 Hz, refractory 4.83 us, leakage drift 0.0121 V/s at 27 C
- typical at 70 C (build/signoff/model_hot/spec/model/tt_temp_70.0/model_params.txt): A_T 63.3, ON and OFF thresholds 0.1836 and 0.1691, k_bw 2.201e+14 Hz/A, f2 2.198e+06 Hz, chain pole 4.667e+04 Hz, refractory 4.55 us, leakage drift 0.0747 V/s at 70 C

## Events per cycle

| frequency_hz | on_20p | off_20p | on_2n | off_2n | on_20n | off_20n |
|---|---|---|---|---|---|---|
| 1 | 4 | 4.5 | 4.5 | 4.5 | 4.5 | 4.5 |
| 3.162 | 5 | 5 | 4 | 4.5 | 4.5 | 4.5 |
| 10 | 4.5 | 5 | 4 | 4.5 | 4.5 | 4.5 |
| 31.62 | 4 | 4.5 | 4 | 4.5 | 4.5 | 4.5 |
| 100 | 4.5 | 5 | 4.5 | 4.5 | 4 | 4 |
| 316.2 | 4.5 | 4.5 | 4 | 4 | 4 | 4 |
| 1000 | 3.5 | 4 | 4 | 4 | 3.5 | 3.5 |
| 3162 | 2.5 | 3 | 3.5 | 3.5 | 3.5 | 3.5 |
| 1e+04 | 1 | 1 | 2 | 2.5 | 2 | 2 |
| 3.162e+04 | 0 | 0 | 1 | 1 | 1 | 1 |
| 1e+05 | 0 | 0 | 1 | 0 | 1 | 0 |

A sinusoid of 0.5 in ln intensity (1.0 peak to peak) at typical, 3 periods, of which the first is left out of the count. Noise is drawn up to the Nyquist frequency of the time step, at most 1 us.

## Bandwidth and latency

| iph_a | bandwidth_hz | latency_us |
|---|---|---|
| 2e-11 | 5250 | 13.42 |
| 6.32e-11 | 1.659e+04 | 6.357 |
| 2e-10 | 5.249e+04 | 3.63 |
| 6.32e-10 | 1.653e+05 | 2.472 |
| 1e-09 | 2.601e+05 | 2.241 |
| 2e-09 | 5.072e+05 | 2.041 |
| 6.32e-09 | 1.311e+06 | 1.908 |
| 2e-08 | 2.259e+06 | 1.866 |

The bandwidth is the -3 dB frequency of the model's two photoreceptor poles, from ln I to vph, as the transistor curve is measured. The chain pole then limits the response at vdiff. The latency runs from the middle of a +0.5 step with a 100 ns edge to the ON request, without noise.

## Noise events

| case | iph_a | temp_c | on_per_s | off_per_s |
|---|---|---|---|---|
| 200p_70c | 2e-10 | 70 | 0 | 0.25 |
| 20p_typical | 2e-11 | 27 | 0 | 0.03333 |
| 200p_typical | 2e-10 | 27 | 0 | 0.03333 |
| 2n_typical | 2e-09 | 27 | 0 | 0.03333 |
| 20n_typical | 2e-08 | 27 | 0 | 0.03333 |

Constant light for 60 s in steps of 10 us, seed 1. Noise in ln-intensity units from 1 Hz to 1 MHz: 200p_70c 0.0127 rms, 90% of it below 50 kHz; 20p_typical 0.0177 rms, 96% of it below 50 kHz; 200p_typical 0.0137 rms, 87% of it below 50 kHz; 2n_typical 0.0080 rms, 80% of it below 50 kHz; 20n_typical 0.0060 rms, 87% of it below 50 kHz.

Without noise, the leakage of the floating node alone would give an OFF event every 26.4 s at typical and every 4.24 s at 70 C.

## Bench figures

The model bench's figures on the transistors, as it printed them.

build/signoff/model_tt/spec/model/tt/command.log:

```
theta_on_model = 0.203831
theta_on_transistors = 0.214667
theta_on_error_pct = 5.04795
theta_on_formula = 0.210554
theta_off_formula = 0.196841
a_t = 62.647
a_pr = 0.99981
gain_vv = 62.6589
ut_mv = 25.8649
k_bw_hz_per_a = 2.62524e+14
f2_hz = 2.72437e+06
f_chain_hz = 54324.6
photoreceptor_fit_error_db = 1.65206
chain_fit_error_db = 0.190162
photoreceptor_bandwidth_20p_hz = 5235.03
photoreceptor_bandwidth_20p_model_hz = 5250.46
bandwidth_20p_hz = 5180.5
bandwidth_20p_model_hz = 5202.53
photoreceptor_bandwidth_200p_hz = 50243.3
photoreceptor_bandwidth_200p_model_hz = 52485.3
bandwidth_200p_hz = 34128.4
bandwidth_200p_model_hz = 34360.7
photoreceptor_bandwidth_2n_hz = 539353
photoreceptor_bandwidth_2n_model_hz = 507158
bandwidth_2n_hz = 54541.5
bandwidth_2n_model_hz = 53737.4
photoreceptor_bandwidth_20n_hz = 1.95964e+06
photoreceptor_bandwidth_20n_model_hz = 2.25907e+06
bandwidth_20n_hz = 54921.6
bandwidth_20n_model_hz = 54297.2
reset_offset_mv = 11.104
on_offset_mv = -0.07
off_offset_mv = 0.058
latency_on_us = 0.184291
latency_off_us = 0.177678
latency_1n_model_us = 2.24062
refractory_us = 4.83137
leak_fa = 0.248061
c2_ff = 20.5112
leak_v_per_s = 0.0120939
noise_rms_20p = 0.0177245
noise_rms_20p_spice = 0.017722
noise_rms_200p = 0.0137015
noise_rms_200p_spice = 0.0136992
noise_rms_2n = 0.00799645
noise_rms_2n_spice = 0.00799519
noise_rms_20n = 0.00599001
noise_rms_20n_spice = 0.00598929
```

build/signoff/model_hot/spec/model/tt_temp_70.0/command.log:

```
theta_on_model = 0.180191
theta_on_transistors = 0.187692
theta_on_error_pct = 3.99618
theta_on_formula = 0.183561
theta_off_formula = 0.169111
a_t = 63.2995
a_pr = 0.999649
gain_vv = 63.3217
ut_mv = 29.5704
k_bw_hz_per_a = 2.20133e+14
f2_hz = 2.19837e+06
f_chain_hz = 46669.3
photoreceptor_fit_error_db = 1.64901
chain_fit_error_db = 0.170541
photoreceptor_bandwidth_20p_hz = 4401.64
photoreceptor_bandwidth_20p_model_hz = 4402.64
bandwidth_20p_hz = 4354.98
bandwidth_20p_model_hz = 4364.31
photoreceptor_bandwidth_200p_hz = 42392.3
photoreceptor_bandwidth_200p_model_hz = 44009
bandwidth_200p_hz = 28996.3
bandwidth_200p_model_hz = 29151.4
photoreceptor_bandwidth_2n_hz = 451736
photoreceptor_bandwidth_2n_model_hz = 424170
bandwidth_2n_hz = 46556.1
bandwidth_2n_model_hz = 46139
photoreceptor_bandwidth_20n_hz = 1.67783e+06
photoreceptor_bandwidth_20n_model_hz = 1.842e+06
bandwidth_20n_hz = 46902.1
bandwidth_20n_model_hz = 46643.1
reset_offset_mv = 13.516
on_offset_mv = -0.071
off_offset_mv = 0.057
latency_on_us = 0.19148
latency_off_us = 0.185881
latency_1n_model_us = 2.29236
refractory_us = 4.55413
leak_fa = 1.53169
c2_ff = 20.5148
leak_v_per_s = 0.0746627
noise_rms_20p = 0.0162631
noise_rms_20p_spice = 0.0162608
noise_rms_200p = 0.0126857
noise_rms_200p_spice = 0.0126836
noise_rms_2n = 0.00746356
noise_rms_2n_spice = 0.00746235
noise_rms_20n = 0.00561983
noise_rms_20n_spice = 0.00561912
```