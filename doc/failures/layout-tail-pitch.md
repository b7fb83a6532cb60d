# Layout: gate contacts too close in the tail row of twelve units

**What failed.** The first `signoff run signoff/prescaler.toml --only drc,lvs,pex`
on the latches with three tails passed LVS but failed DRC in both decks with
poly.2 (poly spacing under 0.21 um): 12 markers from the KLayout deck and 60
from Magic's full rules, all on the tail gate lines, 0.195 um gaps.

**Cause.** The units were still placed at a fixed 2.2 um pitch, which suits
two 1 um units. The latch pair's units are 1.25 um wide, so the gate contacts
between one of them and the R_lo unit next to it came 0.125 um closer than
between two plain units.

**Fix.** The row is placed from its widths, with 1.2 um between diffusions
whatever the width of each unit. The next run was clean in both decks, and LVS
still matched 110 devices.
