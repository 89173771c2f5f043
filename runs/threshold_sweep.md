# Threshold against VthetaR over mismatch samples

Made by `make threshold-sweep`: the threshold bench of the channel on the extracted core at each VthetaR, its mismatch samples at each corner. A sample whose operating point fell back to ngspice's transient op, or which gave no threshold, is counted and left out of the mean and sigma.

| corner | VthetaR (V) | ON mean | ON sigma | OFF mean | OFF sigma | samples | fallback | no ON | no OFF |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.10 | 0.0694 | 0.0030 | 0.0623 | 0.0037 | 30 | 0 | 0 | 1 |
| tt | 0.20 | 0.1314 | 0.0039 | 0.1267 | 0.0046 | 30 | 0 | 0 | 0 |
| tt | 0.33 | 0.2123 | 0.0053 | 0.2094 | 0.0059 | 30 | 0 | 0 | 0 |
| tt | 0.40 | 0.2563 | 0.0061 | 0.2539 | 0.0068 | 30 | 0 | 1 | 2 |
| tt | 0.50 | 0.3190 | 0.0074 | 0.3165 | 0.0081 | 30 | 0 | 0 | 1 |
| ss_hot | 0.10 | 0.0619 | 0.0026 | 0.0562 | 0.0031 | 30 | 0 | 0 | 0 |
| ss_hot | 0.20 | 0.1165 | 0.0031 | 0.1127 | 0.0038 | 30 | 0 | 0 | 0 |
| ss_hot | 0.33 | 0.1878 | 0.0041 | 0.1857 | 0.0048 | 30 | 0 | 0 | 0 |
| ss_hot | 0.40 | 0.2263 | 0.0047 | 0.2248 | 0.0054 | 30 | 0 | 0 | 0 |
| ss_hot | 0.50 | 0.2816 | 0.0057 | 0.2805 | 0.0064 | 30 | 0 | 0 | 0 |

Runs with a fallback or no threshold: tt at 0.10 V, tt at 0.40 V, tt at 0.50 V.
