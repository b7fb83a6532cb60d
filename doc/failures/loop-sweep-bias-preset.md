# Loop bench bias at ss: a stopped sweep, then a bias still ringing

## What failed

The loop bench's band sweep at ss (1.71 V, 125 C), the DCO with its buffers and
dividers started with `uic` and the bias nodes preset from a settled run of the
bias alone, stopped at 0.17 ps with "Timestep too small" at the bias's
`ncore`. The same deck at tt and ff ran.

## Cause

With `uic` the preset bias nodes sit at their working voltages while the
devices' internal nodes start at 0 V, and at ss and 125 C ngspice found no
step across that jump. The preset only served to save the bias its start-up.

## Fix

The sweep starts with no bias preset and brings the bias up through its own
start-up circuit; at ss it ran to the end.

That left a second case. At ss the bias was still on its way at the end of the
sweep, whose band changes kick nbias through the divider cells, and the first
signoff run stopped on the bench's own check: nbias moved 5.4 mV in the 20 ns
before the fit run's snapshot. A 300 ns run at band 31 from the sweep's last
instant showed the bias ringing slowly: 1.072 V at the start, 1.036 V at
140 ns, 1.077 V at 240 ns and within 0.6 mV of that from then on. The fit run
is now repeated from its own last instant, up to six times, until its pair of
codes brackets the target and nbias moves less than 2 mV in the 20 ns before
the snapshot that every later run starts from.
