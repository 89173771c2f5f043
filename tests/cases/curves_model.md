# Model figures

A stand-in for the model's record, in its format.

## Bandwidth and latency

| iph_a | bandwidth_hz | latency_us |
|---|---|---|
| 2e-11 | 5000 | 180 |
| 2e-10 | 48000 | 22 |
| 2e-09 | 5.2e+05 | 3.1 |
| 2e-08 | 2.1e+06 | 2.2 |

## Events per cycle

| frequency_hz | on_20p | off_20p | on_2n | off_2n | on_20n | off_20n |
|---|---|---|---|---|---|---|
| 1 | 4 | 4 | 4 | 4 | 4 | 4 |
| 100 | 4 | 4 | 4 | 4 | 4 | 4 |
| 1000 | 2 | 2 | 4 | 4 | 4 | 4 |
| 10000 | 0 | 0 | 3 | 3 | 4 | 4 |
| 100000 | 0 | 0 | 0 | 0 | 1 | 1 |
