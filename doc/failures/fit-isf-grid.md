# Impulse sensitivity buried in the time grid's own error

**Run.** DCO charge kicks of `model/noise_budget.py` at tt, both temperature ends
(schematic), 2 fC kicks read against an unkicked twin of the run.

**Cause.** The kicked run carries the kicks' breakpoints and the unkicked one does
not, so the two runs step through time differently, and that difference lands in the
edge times beside the kicks' own. The responses at ring0, -40 C, read 0.40, 0.05,
-0.06, 0.15 and 0.28 ps at neighbouring phases, jumps as large as the smaller
responses themselves.

**Fix.** Each kick is read from a pair of runs with the same breakpoints, one with
+2 fC and one with -2 fC kicks, as half the change of their edge-time difference. The
grid's error drops out, and so does the even-order part of the response. The same
phases then read 0.26, 0.28, 0.20, 0.19 and 0.32 ps. The unkicked run now only places
the kicks and gives the bias points.
