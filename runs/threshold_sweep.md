# Threshold against VthetaR over mismatch samples

Made by `make threshold-sweep`: the threshold bench of the channel on the extracted core at each VthetaR, its mismatch samples at each corner. A sample whose operating point fell back to ngspice's transient op, or which gave no threshold, is counted and left out of the mean and sigma.

| corner | VthetaR (V) | ON mean | ON sigma | OFF mean | OFF sigma | samples | fallback | no ON | no OFF |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.10 | 0.0695 | 0.0031 | 0.0626 | 0.0036 | 30 | 0 | 0 | 0 |
| tt | 0.20 | 0.1315 | 0.0039 | 0.1266 | 0.0044 | 30 | 0 | 0 | 0 |
| tt | 0.33 | 0.2125 | 0.0053 | 0.2094 | 0.0059 | 30 | 0 | 0 | 0 |
| tt | 0.40 | 0.2563 | 0.0061 | 0.2536 | 0.0067 | 30 | 0 | 0 | 0 |
| tt | 0.50 | 0.3192 | 0.0075 | 0.3165 | 0.0080 | 30 | 0 | 0 | 0 |
| ss_hot | 0.10 | 0.0621 | 0.0026 | 0.0560 | 0.0031 | 30 | 0 | 0 | 0 |
| ss_hot | 0.20 | 0.1167 | 0.0031 | 0.1126 | 0.0038 | 30 | 0 | 0 | 0 |
| ss_hot | 0.33 | 0.1879 | 0.0040 | 0.1856 | 0.0049 | 30 | 0 | 0 | 0 |
| ss_hot | 0.40 | 0.2265 | 0.0047 | 0.2247 | 0.0055 | 30 | 0 | 0 | 0 |
| ss_hot | 0.50 | 0.2818 | 0.0056 | 0.2803 | 0.0063 | 30 | 0 | 0 | 0 |

Runs with a fallback or no threshold: none.
