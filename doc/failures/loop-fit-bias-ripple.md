# Loop fit repeated on the bias ripple

## What failed

In the clean-clone run of the sign-off at ss (1.71 V, 125 C), the loop bench's
fit ran five times where one bracketing run would have done. The second run
already bracketed the target (fine 51, +0.71 steps), but the bias check read
nbias moving by -13.9, +3.0 and +3.0 mV in 20 ns, against a limit of 2 mV, so
the run was repeated three more times. The fit took 6.2 CPU minutes at ss,
against 1.3 at tt and 1.4 at ff.

## Cause

The check compared two single samples of nbias 20 ns apart. At ss nbias
carries a ripple of about 46 mV peak to peak at the ring's rate, so the two
samples read the ripple at two phases of the ring, not a drift. A rerun of the
band sweep and fit at ss with the same code repeated the five runs exactly,
and the mean of nbias over each 10 ns of every run stayed at 1067.8 mV
within 0.1 mV.

## Fix

The drift is now the difference of two means over four whole ring periods,
one ending at the snapshot and one ending 20 ns earlier
(`meas.periods.mean_over_periods`). On the five runs of the rerun it reads
-0.02 to +0.07 mV, so the fit stops at its second run, the first one that
brackets the target.
