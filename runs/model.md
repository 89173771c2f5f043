# Pixel model alone

Made by `make model` from the parameters that the model bench measured on the transistors:

- typical (build/signoff/model_tt/spec/model/tt/model_params.txt): A_T 64.19, ON and OFF thresholds 0.2049 and 0.1927, k_bw 2.641e+14 Hz/A, f2 2.513e+06 Hz, chain pole 7.223e+04 Hz, refractory 6.29 us, leakage drift 0.0121 V/s at 27 C
- typical at 70 C (build/signoff/model_hot/spec/model/tt_temp_70.0/model_params.txt): A_T 64.66, ON and OFF thresholds 0.1779 and 0.1673, k_bw 2.219e+14 Hz/A, f2 2.37e+06 Hz, chain pole 6.334e+04 Hz, refractory 6.28 us, leakage drift 0.0747 V/s at 70 C

## Events per cycle

| frequency_hz | on_20p | off_20p | on_2n | off_2n | on_20n | off_20n |
|---|---|---|---|---|---|---|
| 1 | 4.5 | 5 | 5 | 5.5 | 4 | 4.5 |
| 3.162 | 4.5 | 5 | 4 | 4.5 | 4.5 | 4.5 |
| 10 | 4 | 5 | 5 | 5 | 4.5 | 4.5 |
| 31.62 | 4.5 | 5 | 4.5 | 4.5 | 5 | 5 |
| 100 | 5 | 5 | 4.5 | 4.5 | 5 | 5 |
| 316.2 | 4.5 | 4.5 | 4.5 | 4.5 | 4.5 | 4.5 |
| 1000 | 3.5 | 4 | 4 | 4 | 4 | 4 |
| 3162 | 2 | 2.5 | 3 | 3 | 3 | 3 |
| 1e+04 | 1 | 1 | 2 | 2 | 2 | 2 |
| 3.162e+04 | 0.5 | 0 | 1 | 1 | 1 | 1 |
| 1e+05 | 0 | 0 | 1 | 0 | 1 | 0 |

A sinusoid of 0.5 in ln intensity (1.0 peak to peak) at typical, 3 periods, of which the first is left out of the count. Noise is drawn up to the Nyquist frequency of the time step, at most 1 us.

## Bandwidth and latency

| iph_a | bandwidth_hz | latency_us |
|---|---|---|
| 2e-11 | 5281 | 12.22 |
| 6.32e-11 | 1.669e+04 | 5.559 |
| 2e-10 | 5.279e+04 | 3.079 |
| 6.32e-10 | 1.662e+05 | 2.026 |
| 1e-09 | 2.612e+05 | 1.806 |
| 2e-09 | 5.07e+05 | 1.607 |
| 6.32e-09 | 1.28e+06 | 1.474 |
| 2e-08 | 2.132e+06 | 1.432 |

The bandwidth is the -3 dB frequency of the model's two photoreceptor poles, from ln I to vph, as the transistor curve is measured. The chain pole then limits the response at vdiff. The latency runs from the middle of a +0.5 step with a 100 ns edge to the ON request, without noise.

## Noise events

| case | iph_a | temp_c | on_per_s | off_per_s |
|---|---|---|---|---|
| 200p_70c | 2e-10 | 70 | 0 | 0.25 |
| 20p_typical | 2e-11 | 27 | 0 | 0.03333 |
| 200p_typical | 2e-10 | 27 | 0 | 0.03333 |
| 2n_typical | 2e-09 | 27 | 0 | 0.03333 |
| 20n_typical | 2e-08 | 27 | 0 | 0.03333 |

Constant light for 60 s in steps of 10 us, seed 1. Noise in ln-intensity units from 1 Hz to 1 MHz: 200p_70c 0.0134 rms, 87% of it below 50 kHz; 20p_typical 0.0181 rms, 95% of it below 50 kHz; 200p_typical 0.0144 rms, 84% of it below 50 kHz; 2n_typical 0.0086 rms, 75% of it below 50 kHz; 20n_typical 0.0064 rms, 82% of it below 50 kHz.

Without noise, the leakage of the floating node alone would give an OFF event every 26.5 s at typical and every 4.28 s at 70 C.

## Bench figures

The model bench's figures on the transistors, as it printed them.

build/signoff/model_tt/spec/model/tt/command.log:

```
theta_on_model = 0.203789
theta_on_transistors = 0.208795
theta_on_error_pct = 2.39763
theta_on_formula = 0.204906
theta_off_formula = 0.192697
a_t = 64.19
a_pr = 1.00058
gain_vv = 64.1526
ut_mv = 25.8649
k_bw_hz_per_a = 2.64055e+14
f2_hz = 2.51261e+06
f_chain_hz = 72230.8
photoreceptor_fit_error_db = 2.02593
chain_fit_error_db = 0.206183
photoreceptor_bandwidth_20p_hz = 5271.14
photoreceptor_bandwidth_20p_model_hz = 5281.08
bandwidth_20p_hz = 5232.79
bandwidth_20p_model_hz = 5253.22
photoreceptor_bandwidth_200p_hz = 50630.5
photoreceptor_bandwidth_200p_model_hz = 52787.7
bandwidth_200p_hz = 38548.5
bandwidth_200p_model_hz = 39061.4
photoreceptor_bandwidth_2n_hz = 545872
photoreceptor_bandwidth_2n_model_hz = 507026
bandwidth_2n_hz = 72071.7
bandwidth_2n_model_hz = 70883.6
photoreceptor_bandwidth_20n_hz = 2.01557e+06
photoreceptor_bandwidth_20n_model_hz = 2.13171e+06
bandwidth_20n_hz = 72870.8
bandwidth_20n_model_hz = 72157.8
reset_offset_mv = 10.129
on_offset_mv = -0.07
off_offset_mv = 0.058
latency_on_us = 0.184211
latency_off_us = 0.177459
latency_1n_model_us = 1.80551
refractory_us = 6.29113
leak_fa = 0.248061
c2_ff = 20.5112
leak_v_per_s = 0.0120939
noise_rms_20p = 0.0180674
noise_rms_20p_spice = 0.018065
noise_rms_200p = 0.014393
noise_rms_200p_spice = 0.014391
noise_rms_2n = 0.00855563
noise_rms_2n_spice = 0.00855459
noise_rms_20n = 0.00638493
noise_rms_20n_spice = 0.00638437
```

build/signoff/model_hot/spec/model/tt_temp_70.0/command.log:

```
theta_on_model = 0.179991
theta_on_transistors = 0.181764
theta_on_error_pct = 0.975383
theta_on_formula = 0.177932
theta_off_formula = 0.167315
a_t = 64.661
a_pr = 0.999649
gain_vv = 64.6837
ut_mv = 29.5704
k_bw_hz_per_a = 2.21877e+14
f2_hz = 2.36958e+06
f_chain_hz = 63342.6
photoreceptor_fit_error_db = 1.62208
chain_fit_error_db = 0.218514
photoreceptor_bandwidth_20p_hz = 4433.25
photoreceptor_bandwidth_20p_model_hz = 4437.52
bandwidth_20p_hz = 4401.63
bandwidth_20p_model_hz = 4416.01
photoreceptor_bandwidth_200p_hz = 42733.4
photoreceptor_bandwidth_200p_model_hz = 44359.9
bandwidth_200p_hz = 33015.8
bandwidth_200p_model_hz = 33364.6
photoreceptor_bandwidth_2n_hz = 456504
photoreceptor_bandwidth_2n_model_hz = 429413
bandwidth_2n_hz = 63206.4
bandwidth_2n_model_hz = 62071.7
photoreceptor_bandwidth_20n_hz = 1.72459e+06
photoreceptor_bandwidth_20n_model_hz = 1.94906e+06
bandwidth_20n_hz = 64014.5
bandwidth_20n_model_hz = 63284.6
reset_offset_mv = 10.143
on_offset_mv = -0.071
off_offset_mv = 0.057
latency_on_us = 0.191275
latency_off_us = 0.185897
latency_1n_model_us = 1.82568
refractory_us = 6.27642
leak_fa = 1.53169
c2_ff = 20.5148
leak_v_per_s = 0.0746627
noise_rms_20p = 0.0165953
noise_rms_20p_spice = 0.0165932
noise_rms_200p = 0.0133677
noise_rms_200p_spice = 0.0133657
noise_rms_2n = 0.00802373
noise_rms_2n_spice = 0.00802275
noise_rms_20n = 0.0060207
noise_rms_20n_spice = 0.00602016
```