# Thresholds against the pixel-to-mean photocurrent ratio

The extracted core, with the adaptation cell and the receivers as schematics, made by `make intrascene` (tools/intrascene.py, signoff sim of the threshold bench).

| corner | mean | pixel | ratio | theta_on | theta_off | both within 0.12 to 0.32 |
|---|---|---|---|---|---|---|
| tt | 2nA | 20pA | 0.01 | no event (run void) | no event (run void) | no |
| tt | 2nA | 60pA | 0.03 | 0.278 | 0.180 | yes |
| tt | 2nA | 200pA | 0.1 | 0.179 | 0.172 | yes |
| tt | 2nA | 670pA | 0.335 | 0.192 | 0.186 | yes |
| tt | 2nA | 2nA | 1 | 0.209 | 0.203 | yes |
| tt | 2nA | 6nA | 3 | 0.232 | 0.228 | yes |
| tt | 2nA | 20nA | 10 | 0.274 | 0.274 | yes |
| tt | 200pA | 6nA | 30 | 0.371 | 0.375 | no |
| tt | 200pA | 20nA | 100 | 0.543 | 0.289 | no |
| ss_hot | 2nA | 20pA | 0.01 | no event (run void) | no event (run void) | no |
| ss_hot | 2nA | 60pA | 0.03 | no event (run void) | no event (run void) | no |
| ss_hot | 2nA | 200pA | 0.1 | 0.430 | 0.295 | no |
| ss_hot | 2nA | 670pA | 0.335 | 0.172 | 0.166 | yes |
| ss_hot | 2nA | 2nA | 1 | 0.185 | 0.181 | yes |
| ss_hot | 2nA | 6nA | 3 | 0.206 | 0.204 | yes |
| ss_hot | 2nA | 20nA | 10 | 0.245 | 0.249 | yes |
| ss_hot | 200pA | 6nA | 30 | 0.334 | 0.337 | no |
| ss_hot | 200pA | 20nA | 100 | 0.487 | 0.201 | no |

- tt: both thresholds stay within 0.12 to 0.32 from a ratio of 0.03 to 10 of the points run.
- ss_hot: both thresholds stay within 0.12 to 0.32 from a ratio of 0.335 to 10 of the points run.
