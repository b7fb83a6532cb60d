# TDC: adjacent-tap comparison gave double steps

**Run.** TDC bench at tt, schematic, first version: each NMOS-input StrongARM compared
tap k with tap k+1. The code moved in steps of two (8, 6, 4, ... -8) and every other
code was missing.

**Cause.** Along an inverter line, a pair whose first tap falls crosses at a low
common mode (about 0.4 V), where the NMOS input pair of the StrongARM hardly conducts.
Those flops decided only once the next tap had risen, one step late, so their
thresholds fell on those of their neighbours.

**Fix.** Every flop now compares its own tap with one comparison level (vref, an
inverter with input and output joined), which sits at the line's switching point.
