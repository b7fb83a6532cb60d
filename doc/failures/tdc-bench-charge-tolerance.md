# TDC bench: held levels jittered with the default charge tolerance

**Run.** Fine sweeps (1 ps steps) of the single-line TDC at tt with the bench's
options of then, `reltol=1e-4` and the default `chgtol`. A flop's held difference
scattered by 18 mV rms about a straight line through its threshold, and the bit
flickered over 2 ps. With `reltol=1e-3` alone it scattered by 52 mV and flickered
over 20 ps, and D read 34.6 ps for 30.3.

**Cause.** ngspice's truncation error check on a capacitor's charge does not go below
`chgtol`, 10 fC by default. A hold node carries about 1 fC, and a line node 10 to
20 fC, so the time step was never shortened for them while the switch charge was
shared out.

**Fix.** The bench runs with `reltol=1e-3 chgtol=1e-16`. The scatter drops to 5 mV,
each bit falls once, and D reads within 0.2 ps of a run with `chgtol=1e-17`. The run
costs about 1.3 times as much CPU for the same sweep as the old options.
