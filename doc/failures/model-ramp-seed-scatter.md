# Model: the ff ramp misses on one seed of ten

**Run.** `signoff sim signoff/pll.toml model --corner ff` (revision 460c82c),
the ramps at N = 16 and 24 from each end, seeds 1 to 10.

**Cause.** The ramp row used to be seed 1 alone. Over ten seeds the ramps at
N = 24 from 125 C read 57.5 to 156.6 ps, and seed 8 exceeds the specification's
150 ps with no LOL event and no saturated code. The band moves 9 to 13 times in
those ramps, and the largest errors come after the tracking hops: a hop's pulse
can start from code -2, where the centring before it does not act, and leaves
about 0.7 LSB of step error to slip for several cycles before the return. tt and
ss do not move the band in any ramp and stay under 57 ps.

**Fix.** In the bench: the row's figure is the worst over the forty ramps, and
the bench prints every seed. The hop itself is mended in the logic, not here; this
revision's logic gives 156.6 ps, which stands as the ff figure.
