# Package ringing at the start of the whole deck

## What failed

The first whole-deck run from a snapshot (tt, reference held low) began with
no current in either bond wire. VDDO fell to 1.7927 V in the first 0.3 ns and
rang between 1.7980 V and 1.8000 V for about 15 ns; the ring's current
swung between 2.8 and 3.5 mA before settling at 3.2 mA.

## Cause

The operating point held every node of the analog top at the snapshot, and
the `.ic` on the on-chip supplies held them at 1.8 V, so the clamp rather than
the package delivered the supply current at time 0. A bond wire of 1 nH with
100 pF of decoupling rings at 500 MHz, and with 0.2 ohm it takes about 10 ns to
decay.

## Fix

The supplies are no longer held, and a current source on each on-chip supply
draws, until t = 0, the running current of the fit run less what the held
operating point draws (found by a 2 ps run of the same deck). Each bond wire
so starts carrying its running current. In the same run VDDO then stood at
1.7993 V from the first nanosecond, the IR drop of 3.2 mA in 0.2 ohm.
