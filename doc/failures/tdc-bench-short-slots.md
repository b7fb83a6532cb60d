# TDC bench: shorter reference periods moved the thresholds

**Run.** Scratch runs of the TDC bench's deck at tt, to cut its CPU time. The 32 edges of
the nominal run's two halving passes were placed in reference periods of 10 ns, and of
6.67 ns with the divider's fall on the reference's fall, against the same edges in the
bench's 20 ns periods. Each threshold's move was read from the probed flop's held
difference when fire falls and from the period's own edge crossings.

**Cause.** The thresholds moved by 0.17 ps on average at 10 ns and by 0.51 ps (0.64 ps
rms) at 6.67 ns, against 0.02 ps for a change of the largest step alone, whose scatter
was 0.29 ps rms. The flops track the taps for half a reference period between their
reset and the next sample, and at 5 ns or 3.3 ns something in them has not settled yet.
The saving was small as well: the step on the idle line is already 0.4 to 1 ns, and the
10 ns period saved 3 % of the time points, the 6.67 ns one 18 %.

**Fix.** Every point keeps the 20 ns period. The time goes to the four edges of each
period, so a run was cut by running fewer periods where no row needs them: a mismatch
sample runs the threshold search alone (67 periods after the pre-run in place of 91),
which takes three quarters of a corner's time.
