# DCO noise: neighbouring codes read c 6.5 % apart

**Run.** Model bench at tt (schematic) with an early version of the faster DCO
sweep. At -40 C the fine code for 1.2 GHz came out 68 in place of 67, because
1.2 GHz sat at 67.50 of the curve against 67.39 before. The white-FM term c of
that end read 6.5 % higher and the flicker term k 4.7 %.

**Cause.** The charge-kick responses carry the time grid's error of the kicked
pair, and a change of code changes the grid. Runs at band 25, -40 C, gave these
figures (c in 1e-18 s, k in 1e7):

| fine | 66 | 67 | 68 | 69 | 70 |
|---|---|---|---|---|---|
| c | 4.99 | 4.95 | 5.27 | 5.09 | 5.03 |
| k | 5.09 | 5.47 | 5.72 | 4.76 | 5.83 |

A 0.1 LSB move of the curve is thus enough to move the noise terms by more than
5 %, while the jitter budget at 125 C, where it is worst, did not move.

**Open.** The final sweep picks 67 again at tt and the same codes as before at
ff. The scatter itself is the kick method's and is not reduced.
