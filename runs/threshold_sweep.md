# Threshold against VthetaR over mismatch samples

Made by `make threshold-sweep`: the threshold bench of the channel on the extracted core at each VthetaR, its mismatch samples at each corner. A sample whose operating point fell back to ngspice's transient op, or which gave no threshold, is counted and left out of the mean and sigma.

| corner | VthetaR (V) | ON mean | ON sigma | OFF mean | OFF sigma | samples | fallback | no ON | no OFF |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.10 | 0.0719 | 0.0040 | 0.0603 | 0.0034 | 30 | 0 | 0 | 0 |
| tt | 0.20 | 0.1342 | 0.0052 | 0.1247 | 0.0045 | 30 | 0 | 0 | 0 |
| tt | 0.33 | 0.2157 | 0.0071 | 0.2080 | 0.0063 | 30 | 0 | 0 | 0 |
| tt | 0.40 | 0.2599 | 0.0082 | 0.2525 | 0.0074 | 30 | 0 | 0 | 0 |
| tt | 0.50 | 0.3232 | 0.0098 | 0.3159 | 0.0090 | 30 | 0 | 0 | 0 |
| ss_hot | 0.10 | 0.0637 | 0.0034 | 0.0542 | 0.0029 | 30 | 0 | 0 | 0 |
| ss_hot | 0.20 | 0.1185 | 0.0043 | 0.1111 | 0.0037 | 30 | 0 | 0 | 0 |
| ss_hot | 0.33 | 0.1902 | 0.0056 | 0.1845 | 0.0051 | 30 | 0 | 0 | 0 |
| ss_hot | 0.40 | 0.2289 | 0.0064 | 0.2239 | 0.0059 | 30 | 0 | 0 | 0 |
| ss_hot | 0.50 | 0.2846 | 0.0076 | 0.2798 | 0.0071 | 30 | 0 | 0 | 0 |

Runs with a fallback or no threshold: none.
