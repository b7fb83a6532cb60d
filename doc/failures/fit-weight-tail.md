# Fine weights spoiled by the tail of a band jump

**Run.** DCO code sweep of `benches/blockfit.py` at tt, -40 C (schematic), with the
fine-weight codes at band 16 placed after the steps of bands 0 to 5, against the same
codes after twelve-cycle steps at band 16 itself.

**Cause.** The jump from band 5 to band 16 switches eleven bank units, and the ring
then drifts by about 1e-4 of its frequency over the next few tens of ns. The first
weight code read 0.07 % off, and the step of the smallest bit came out 4 % large,
because each bit's step is a difference of two codes read at different times in
the drift.

**Fix.** The weight codes follow band 16's own two steps in the snake of bands, so the
bank has not moved for the whole weight sequence. The shares then agree within 1 %
with twelve-cycle steps, and the dither unit within 0.5 %.
