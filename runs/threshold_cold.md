# Threshold over 30 mismatch samples at ss_cold

Made by `make threshold-cold` on 2026-12-20.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| ON threshold in natural-log contrast, VthetaR set for 0.20 at typical | at least 0.12, at most 0.32 | 0.2351 |  | ss_cold | 0.2351 | 0.2351 | met on the schematic |
| OFF threshold in natural-log contrast, VthetaR set for 0.20 at typical | at least 0.12, at most 0.32 | 0.22866 |  | ss_cold | 0.22866 | 0.22866 | met on the schematic |
| untrimmed ON threshold sigma, fixed-seed mismatch at typical | at most 0.03 | 0.0073564 |  | ss_cold, sigma of 30 samples | 0.0073564 | 0.0073564 | met on the schematic |
| untrimmed OFF threshold sigma, fixed-seed mismatch at typical | at most 0.03 | 0.0066759 |  | ss_cold, sigma of 30 samples | 0.0066759 | 0.0066759 | met on the schematic |

Every value:

```
row,where,value,unit,netlist
threshold_on,ss_cold,0.235097,,schematic
threshold_off,ss_cold,0.228657,,schematic
threshold_sigma_on,"ss_cold, sigma of 30 samples",0.007356437668315835,,schematic
threshold_sigma_off,"ss_cold, sigma of 30 samples",0.006675873212848111,,schematic
```
