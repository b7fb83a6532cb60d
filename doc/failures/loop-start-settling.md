# Loop runs that started unsettled

## What failed

The oscillator deck of the loop bench at tt (band 26, fine 54, the bias preset
by `.ic` from a run of the bias alone, every other node from `uic`) ran at
1.1936 GHz over its first 10 ns and crept up to 1.19899 GHz by 60 ns, 0.45 %
in all and still 30 kHz off at 40 ns. nbias fell from its preset 1.000 V to
0.73 V within 15 ns and took another 20 ns to come back. Every run of the
bench started this way, so the transistor runs began with the DCO drifting by
several fine LSBs and the divider cells' tails starved.

## Cause

`uic` starts every node that has no `.ic` at 0 V, and `.ic` cannot reach the
internal nodes of the kit's device models (the body network of every FET).
The large open coarse plates (16 units on one ring node) are charged through a
minimum PMOS and take tens of nanoseconds to find their level, and nbias, a
node of about 25 ns behind the diode of the bias, is kicked by the divider
cells' devices as they settle. A run in which 223 nodes were preset from a late
instant of an earlier run, still with `uic`, had a settled ring but the same
dip in nbias.

## Fix

Only the band sweep starts with `uic`. Every later run starts from a snapshot
of every node of an earlier run at one instant, held by `.ic` while ngspice
finds the operating point (no `uic`), so the devices' internal nodes are
solved for that state. From such a start the same ring ran within 3 kHz of its
final 1.198997 GHz from the first 5 ns, and nbias stayed within 1 mV. The
whole deck takes its snapshot from the fit run, 4 ns before a divider edge.
