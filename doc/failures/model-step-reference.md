# Model: the step pair's first reference edge came one period late

**Run.** `python3 model/run.py step` with a fit at N = 24 and a 100 ps step.
The first phase error read +105.9 ps in the stepped run and +5.9 ps in its twin,
where 100 and 0 ps were placed.

**Cause.** The reference process was already waiting for its next edge when the
testbench held the reference low. That edge still came, one reference edge
more than the alignment run assumed, and it advanced the edge count that the
testbench had just set to zero for the placed edges. The placed sequence so
started one period late and paired with the next divider edge.

**Fix.** The reference process drops an edge it waited for when the reference
is held or moved in the meantime (an epoch count that the testbench bumps on
each change). The pair now starts at exactly +100.00 and +0.00 ps. The same
kind of race put the first modulated edge of a phase-modulation run one edge
late, which the check that the reference grid comes out uniform caught; the
modulation now starts from the stop edge before, ahead of the reference
process's own computation.
