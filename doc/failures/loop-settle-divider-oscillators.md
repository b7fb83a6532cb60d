# Settling run with dividers made as oscillators of their own

## What failed

To spare the settling run a time point at every edge of the 1.2 GHz
behavioural oscillator, its N divider and /8 were replaced by two `d_osc`
oscillators at f/N and f/8 on the same code, which integrate the same phase.
With that model the loop bench (`signoff sim signoff/pll.toml loop`) locked at
tt and ss, the lock flag rising at 2.80 and 2.86 us of the 3 us run, but at ff
the flag never rose: after the 200 ps step the phase error overshot to +90 ps
and then ran as a sawtooth, falling about 4 ps a cycle and jumping back by
about 22 ps (one TDC step at ff) every six to eight cycles, so 64 codes within
+-1 never came. Before the step, at tt, the phase error of the same model
moved by about 10 ps a cycle in a three-cycle pattern, where the counters
behind a 1.2 GHz oscillator gave about 2 ps.

## Cause

Not traced. The two models should give the same divider edges, and their CPU
time was the same (5.8 minutes for 1.2 us at tt each), because the run's time
points are spent on the TDC and the reference buffer. A likely suspect is how
`d_osc` places an edge up to 20 ns ahead from the frequency at the last time
point while the dither changes the code three times a reference period.

## Fix

The settling run is back on the 1.2 GHz oscillator with `d_fdiv` counters
behind it. The transistor runs of the pair never used the model, so their
figures at tt and ss stand.
