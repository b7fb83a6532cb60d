# Divider bench: the upward glides aborted on their last point

**Seen in:** `signoff sim signoff/pll.toml div --corner tt`, schematic, both
temperature ends: ngspice stopped each upward glide with "Timestep too small;
time = 8e-08" on the run's last point, so signoff voided both runs, although
every waveform was complete.

**Cause:** with the largest step equal to the print step (20 ps), ngspice's last
step toward the stop time shrank to 2.5e-23 s. The same glide stopped in the same
way at any stop time past about 60 ns, and ran through with a largest step of
19 ps.

**Fix:** every glide runs with a largest step 1 % shorter than its print step.
