# Loop bench: D measured while the TDC's flops held

**Run.** The loop bench's TDC line deck at tt.

**Cause.** The divider edge reached the line 2.75 ns after the reference edge,
while the flops held their last decision, and D read 28.2 ps against 30.4 ps
from the TDC bench, which set the GAIN register 7 % low. With the two edges
together, as in lock, taps 9 to 13 cross while the flops fire and D read
29.3 ps.

**Fix.** A first run times the reference buffer and the divider's output stage;
the second sends the divider edge 0.8 ns ahead of the reference at the TDC, so
taps 1 to 13 are crossed with the flops armed, as the taps that decide a code
near lock are. D read 30.12 ps at tt, 38.72 ps at ss and 24.00 ps at ff, against 30.4, 39.2 and 24.2 ps from the TDC bench.
