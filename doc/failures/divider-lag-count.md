# Divider bench: an output delay near one input period read as a miscount

**Seen in:** `signoff sim signoff/pll.toml div --corner tt -j 2 --samples 0` on the
extracted prescaler. At 125 C the count at 1.35 GHz, N = 16, read one period of
17 after the reset, and R_hi's top at -40 C read 1.568 GHz, against 2.19 GHz on
the schematic.

**Cause:** the divider's delay from the tap edge was within 30 ps of one input
period (741 ps at 1.35 GHz) and drifted across it in the first periods after the
reset (28 ps early, then 5.5 ps early, then 1 and 3 ps late). Counting the input
edges between two output edges then reads 17 where the period was 16 cycles and
22 ps. Along an upward glide the delay in input periods grows with the frequency,
so the same thing ended the band early. The model bench's glides already counted
from each period's starting input edge and did not see it.

**Fix:** `meas.periods.lagged_cycles` counts each output period from the input edge
that started it, found from the first output edge's lag, with bounds half an
input period before those edges. The divider and prescaler benches and the
model bench's glides all use it. On the same run files the count reads 0 and
R_hi's top lies past the glide (2.39 GHz). A real slip still moves a bound by a
whole input period, which the tests check in both directions.
