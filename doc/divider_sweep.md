# Divider N sweep

Written by `make divider-sweep` (`meas/divsweep.py`) from the runs of commit 3729dc5; regenerate, do not edit.
Extracted prescaler, every N from 16 to 24 at each corner and temperature end. Band edges in GHz; a lower edge
written "at most" lies below the glide's 0.3 GHz bottom and an upper edge written "at least" above its 4 GHz top.
Miscounts are wrong div_clk periods in two periods each at 0.7, 1.0 and 1.35 GHz.

Worst N (R_lo's lower edge highest at the most points): 19. N of the least band move (R_lo's lower edge lowest at the most points): 21.

| corner | temp (C) | R_lo lower edge highest (N, GHz) | lowest top (N, load, GHz) | most miscounts (N, count) | R_lo lower edge lowest (N, GHz) |
|---|---|---|---|---|---|
| tt | -40 | 23, 0.753 | 19, rhi, 2.424 | 23, 3 | 20, 0.592 |
| tt | 125 | 22, 0.808 | 18, rhi, 2.283 | 23, 5 | 19, 0.610 |
| ss | -40 | 19, 0.598 | 18, rhi, 1.926 | 16, 0 | 21, 0.422 |
| ss | 125 | 19, 0.610 | 17, rhi, 2.025 | 16, 0 | 20, 0.505 |
| ff | -40 | 16, 0.957 | 22, rhi, 2.961 | 22, 12 | 19, 0.875 |
| ff | 125 | 21, 1.079 | 19, rhi, 2.599 | 19, 15 | 23, 0.911 |

| corner | temp (C) | N | R_hi lower | R_hi upper | R_lo lower | R_lo upper | R_hi miscounts | R_lo miscounts |
|---|---|---|---|---|---|---|---|---|
| tt | -40 | 16 | at most 0.332 | 2.679 | 0.642 | 2.842 | 0 | 0 |
| tt | -40 | 17 | at most 0.322 | 2.626 | 0.642 | 3.048 | 0 | 2 |
| tt | -40 | 18 | at most 0.342 | 2.523 | 0.709 | 2.900 | 0 | 2 |
| tt | -40 | 19 | at most 0.342 | 2.424 | 0.724 | 2.786 | 0 | 2 |
| tt | -40 | 20 | at most 0.332 | 2.679 | 0.592 | 2.842 | 0 | 0 |
| tt | -40 | 21 | at most 0.329 | 2.574 | 0.709 | 2.958 | 0 | 2 |
| tt | -40 | 22 | at most 0.325 | 2.497 | 0.731 | 2.870 | 0 | 2 |
| tt | -40 | 23 | at most 0.329 | 2.599 | 0.753 | 2.703 | 0 | 3 |
| tt | -40 | 24 | at most 0.332 | 2.679 | 0.592 | 2.842 | 0 | 0 |
| tt | 125 | 16 | at most 0.332 | 2.473 | 0.642 | at least 3.613 | 0 | 0 |
| tt | 125 | 17 | at most 0.322 | 2.626 | 0.642 | at least 3.541 | 0 | 3 |
| tt | 125 | 18 | at most 0.319 | 2.283 | 0.661 | at least 3.436 | 0 | 2 |
| tt | 125 | 19 | at most 0.349 | 2.376 | 0.610 | at least 3.685 | 0 | 3 |
| tt | 125 | 20 | at most 0.332 | 2.473 | 0.642 | at least 3.613 | 0 | 0 |
| tt | 125 | 21 | at most 0.325 | 2.376 | 0.709 | at least 3.541 | 0 | 2 |
| tt | 125 | 22 | at most 0.332 | 2.473 | 0.808 | 3.335 | 0 | 2 |
| tt | 125 | 23 | at most 0.332 | 2.352 | 0.761 | at least 3.542 | 0 | 5 |
| tt | 125 | 24 | at most 0.332 | 2.473 | 0.642 | at least 3.613 | 0 | 0 |
| ss | -40 | 16 | at most 0.332 | 2.107 | 0.430 | 2.235 | 0 | 0 |
| ss | -40 | 17 | at most 0.319 | 2.066 | 0.542 | 2.169 | 0 | 0 |
| ss | -40 | 18 | at most 0.342 | 1.926 | 0.485 | 2.235 | 0 | 0 |
| ss | -40 | 19 | at most 0.342 | 2.004 | 0.598 | 2.105 | 0 | 0 |
| ss | -40 | 20 | at most 0.332 | 2.107 | 0.430 | 2.235 | 0 | 0 |
| ss | -40 | 21 | at most 0.325 | 2.066 | 0.422 | 2.148 | 0 | 0 |
| ss | -40 | 22 | at most 0.322 | 2.065 | 0.505 | 2.235 | 0 | 0 |
| ss | -40 | 23 | at most 0.329 | 1.965 | 0.563 | 2.303 | 0 | 0 |
| ss | -40 | 24 | at most 0.332 | 2.107 | 0.430 | 2.236 | 0 | 0 |
| ss | 125 | 16 | at most 0.332 | 2.107 | 0.505 | 2.842 | 0 | 0 |
| ss | 125 | 17 | at most 0.322 | 2.025 | 0.592 | 3.048 | 0 | 0 |
| ss | 125 | 18 | at most 0.319 | 2.086 | 0.547 | 2.842 | 0 | 0 |
| ss | 125 | 19 | at most 0.349 | 2.171 | 0.610 | 2.730 | 0 | 0 |
| ss | 125 | 20 | at most 0.332 | 2.107 | 0.505 | 2.842 | 0 | 0 |
| ss | 125 | 21 | at most 0.325 | 2.193 | 0.505 | 3.048 | 0 | 0 |
| ss | 125 | 22 | at most 0.332 | 2.045 | 0.569 | 2.597 | 0 | 0 |
| ss | 125 | 23 | at most 0.332 | 2.128 | 0.531 | 2.703 | 0 | 0 |
| ss | 125 | 24 | at most 0.332 | 2.107 | 0.505 | 2.842 | 0 | 0 |
| ff | -40 | 16 | at most 0.332 | at least 3.439 | 0.957 | at least 3.613 | 0 | 11 |
| ff | -40 | 17 | at most 0.322 | 3.081 | 0.902 | at least 3.541 | 0 | 11 |
| ff | -40 | 18 | at most 0.342 | 3.338 | 0.929 | at least 3.506 | 0 | 10 |
| ff | -40 | 19 | at most 0.342 | 3.239 | 0.875 | at least 3.723 | 0 | 11 |
| ff | -40 | 20 | at most 0.332 | at least 3.439 | 0.957 | at least 3.613 | 0 | 11 |
| ff | -40 | 21 | at most 0.329 | 3.338 | 0.911 | at least 3.541 | 0 | 11 |
| ff | -40 | 22 | at most 0.325 | 2.961 | 0.938 | at least 3.686 | 0 | 12 |
| ff | -40 | 23 | at most 0.329 | 3.112 | 0.902 | at least 3.577 | 0 | 12 |
| ff | -40 | 24 | at most 0.332 | at least 3.439 | 0.957 | at least 3.613 | 0 | 11 |
| ff | 125 | 16 | at most 0.332 | 2.902 | 1.037 | at least 3.613 | 0 | 7 |
| ff | 125 | 17 | at most 0.322 | 2.845 | 1.069 | at least 3.541 | 0 | 11 |
| ff | 125 | 18 | at most 0.319 | 2.990 | 1.037 | at least 3.760 | 0 | 13 |
| ff | 125 | 19 | at most 0.349 | 2.599 | 0.986 | at least 3.649 | 0 | 15 |
| ff | 125 | 20 | at most 0.332 | 2.903 | 1.037 | at least 3.613 | 0 | 8 |
| ff | 125 | 21 | at most 0.325 | 3.081 | 1.079 | at least 3.541 | 0 | 13 |
| ff | 125 | 22 | at most 0.332 | 2.679 | 1.037 | at least 3.649 | 0 | 14 |
| ff | 125 | 23 | at most 0.332 | 2.816 | 0.911 | at least 3.542 | 0 | 11 |
| ff | 125 | 24 | at most 0.332 | 2.903 | 1.037 | at least 3.613 | 0 | 8 |
