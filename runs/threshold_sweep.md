# Threshold against VthetaR over mismatch samples

Made by `make threshold-sweep`: the threshold bench of the channel on the extracted core at each VthetaR, its mismatch samples at each corner. A sample whose operating point fell back to ngspice's transient op, or which gave no threshold, is counted and left out of the mean and sigma.

| corner | VthetaR (V) | ON mean | ON sigma | OFF mean | OFF sigma | samples | fallback | no ON | no OFF |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.10 | 0.0693 | 0.0030 | 0.0628 | 0.0036 | 30 | 0 | 0 | 0 |
| tt | 0.20 | 0.1313 | 0.0038 | 0.1268 | 0.0044 | 30 | 0 | 0 | 0 |
| tt | 0.33 | 0.2122 | 0.0052 | 0.2095 | 0.0059 | 30 | 0 | 0 | 0 |
| tt | 0.40 | 0.2561 | 0.0061 | 0.2538 | 0.0067 | 30 | 0 | 0 | 0 |
| tt | 0.50 | 0.3190 | 0.0074 | 0.3168 | 0.0079 | 30 | 0 | 0 | 0 |
| ss_hot | 0.10 | 0.0620 | 0.0026 | 0.0562 | 0.0031 | 30 | 0 | 0 | 0 |
| ss_hot | 0.20 | 0.1166 | 0.0031 | 0.1127 | 0.0037 | 30 | 0 | 0 | 0 |
| ss_hot | 0.33 | 0.1879 | 0.0041 | 0.1857 | 0.0048 | 30 | 0 | 0 | 0 |
| ss_hot | 0.40 | 0.2264 | 0.0047 | 0.2248 | 0.0054 | 30 | 0 | 0 | 0 |
| ss_hot | 0.50 | 0.2817 | 0.0057 | 0.2805 | 0.0064 | 30 | 0 | 0 | 0 |

Runs with a fallback or no threshold: none.
