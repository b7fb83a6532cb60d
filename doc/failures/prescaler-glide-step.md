# Divider bench: a coarse step moved R_lo's lower edge

**Seen in:** downward glide of R_lo from 1.0 GHz, tt, 27 C, schematic (design runs
with the latch sizes of this cut, not kept). The lower edge came out at 0.933 GHz
with a largest step of 100 ps, against 0.619 GHz with 25, 50 and 70 ps (0.6188,
0.6188 and 0.6196 GHz).

**Cause:** at 1 GHz a 100 ps step is ten steps a cycle, too few for the 80 ps
clock edges and for the small held difference that R_lo carries through its hold
phase, so the integration lost part of it.

**Fix:** the downward glides keep 50 ps steps (20 a cycle at the start) all the
way down, as the other runs keep 20 steps an input cycle. This costs about 10 %
of a glide's CPU time against 100 ps.
