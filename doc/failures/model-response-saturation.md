# Model: the bandwidth tones saturated the TDC

**Run.** The design review's lock runs at ff, N = 16, seeds 1 to 3, with 21
tones of 0.6 D each (Schroeder phases) on the reference: 20, 17 and 412
saturated codes, and seed 3 out of lock for 886 cycles. Then `model/run.py`'s
lock runs on the block parameters of a tt model bench run (revision 81be202),
N = 16, 20 and 24, seeds 1 to 3: 3 to 5 saturated codes at N = 16, and code 7 at
every N.

**Cause.** The tones were sized at the reference, where they are 1.94 D rms and
5.8 D peak. The TDC reads them through the error transfer `1 / (1 + L)`, which
passes everything above the bandwidth and peaks at 1.1 to 1.4 there, so the
error reached about 7 D. Nothing in the response measurement looked at the
codes.

**Fix.** Each tone set is sized on the error: its largest error over loop gains
of 0.5 to 1.7 times the design's and latencies of 1.1 to 2 cycles is 3.5 D,
which puts the tones at 0.38 to 0.42 D. The response measurement fails on any
saturated code or cycle with LOCK low in its window, and the bench prints both
counts and the largest code of every response run.
