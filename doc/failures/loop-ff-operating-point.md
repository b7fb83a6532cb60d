# Loop decks without an operating point at ff, -40 C

## What failed

The loop bench's first oscillator deck at ff (1.89 V, -40 C), the DCO with its
tap buffer, prescaler, counter, static /8 and bias at band 15, did not start.
Dynamic gmin stepping, true gmin stepping and source stepping all failed, and the
transient operating point that ngspice tries last had not finished after 6 CPU
minutes. The same deck at tt took 10 s.

## Cause

The deck has no single DC state to find. The prescaler's read/latch cells and
the counters are dynamic and hold either level, the ring is held by `.ic` in an
unstable state, and the beta multiplier has its zero-current state as well as
its working one. At ff and -40 C the Newton iterations wander between them.

## Fix

Every deck of the loop bench now starts with `uic`: the supplies and code
sources are at their values from time 0, the ring starts from its `.ic`, and
every other node starts at 0 V. The bias then comes up through its own start-up
circuit, as on the chip. The same band 15 deck at ff ran in 12 s and settled at
1.108 GHz. The alignment runs and the runs that follow them start from the same
state, so the alignment still holds.
