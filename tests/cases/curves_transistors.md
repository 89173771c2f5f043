# Transistor curves for the datasheet

A small case in the format of the recorded curves.

## Bandwidth and latency

| iph_a | bandwidth_hz | latency_us |
|---|---|---|
| 2e-11 | 5280 | 150.5 |
| 2e-09 | 5.47e+05 | 2.5 |

## Noise spectrum

| frequency_hz | density_per_rthz |
|---|---|
| 1 | 2e-05 |
| 10 | 1.5e-05 |
| 100 | 1.2e-05 |

## Threshold samples

| seed | theta_on | theta_off |
|---|---|---|
| 1 | 0.2088 | 0.2033 |
| 2 | 0.2150 | 0.1990 |
| 3 | 0.2010 | 0.2101 |
