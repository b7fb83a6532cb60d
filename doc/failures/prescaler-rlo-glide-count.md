# Prescaler: R_lo glides below where it counts from a reset

**Seen in:** `make divider-sweep` on the extracted prescaler (runs of commit
3729dc5), tt, -40 C, N = 17. R_lo's downward glide from 1.7 GHz divided right
down to 0.642 GHz, while the sweep's count walk, from a reset at 0.7 GHz, read
both of its periods there as 16 input cycles: pclk gave runt periods of 3, 1 and
0 input cycles where mc asked for the swallow. At tt both temperature ends R_lo
miscounted at 0.7 GHz at every N with S above 0 (N = 16, 20 and 24 never
swallow and counted right), with glide edges of 0.61 to 0.81 GHz.

**Cause:** on the glide, at 10 % of frequency a prescaler period, the input
passed from 0.74 to 0.64 GHz in three prescaler periods, and at N = 17 (one
swallow in four prescaler periods) none of them swallowed; the first swallow
below 0.7 GHz came at 0.607 GHz and was right. A dynamic latch fails first in
the state that it must hold through the swallow, so a glide's lower edge
depends on where the swallows fall, while a count at a fixed input meets every
swallow at that input.

**Fix:** none in the circuit, because load select picks R_hi everywhere, and R_hi
is static. The sweep records R_lo's counts beside its glide edges, and the block
note gives both. band_move_pct takes R_lo's glide edge, the lower of the two,
so the row reads the smaller move. If R_lo were ever picked, its counts and its
load-select periods, each at a fixed input, would judge it.
