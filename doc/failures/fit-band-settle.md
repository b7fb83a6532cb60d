# DCO sweep: band steps read a period too early

**Run.** DCO code sweep of `benches/blockfit.py` at tt, both temperature ends
(schematic), with three ring cycles a band step, read over the last two periods.

**Cause.** A fine step down (127 to 0) settles slowly, because the tristate
units' inner nodes discharge through their long footers. The second period after
such a step was up to 3.3 % slow at 125 C, and the band table at fine 0 read up
to 1.9 % off. Band and fine-up steps were within 0.1 % by then.

**Fix.** Every step is now read only over its periods after the first two
cycles, so a band step reads its third period. The band tables then agreed with
the four-cycle sweep within 0.08 % at tt and 0.09 % at ff, the binary swaps at
bands 8, 16 and 24 within 0.06 %.
