# Divider bench: an edge due after the record's end counted as missing

**Seen in:** `signoff sim signoff/pll.toml div --corner ff -j 2 --samples 0` on the
extracted prescaler, 125 C. The count at 0.7 GHz read one miscount at N = 24, the
last step of the run: two right periods of 24 and then one "missing" edge.

**Cause:** the next output edge was due 0.46 input cycles after the last input
edge of the record (input cycle 629.46 of a 630-cycle run), inside the window,
which ends half a cycle before the run does. `meas.divider.edges` keeps no output
edge past the last input edge, so that edge could never be seen, and the check
for an output that stops part-way counted it as missed.

**Fix:** an edge due after the record's last input edge is not counted as missed
(`window_periods`, with a test on a divider whose next edge falls there). An
output that stops earlier still counts every period it missed.
