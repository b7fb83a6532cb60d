# Dither units: longer enables do not shrink a tristate unit

**Run.** The DCO alone at tt, 27 C, band 26, fine 54, each dither unit switched
on for 100 ns against all off, at 4 ps steps (exploratory decks, not kept).

**Cause.** With the enable devices at 2 and 4 times their length (PMOS 0.42/2.0
and 0.42/4.0, NMOS 0.42/3.0 and 0.42/6.0), a unit still moved the ring by 0.89
and 0.97 of the f0 step. The long channel of an enabled device holds charge on
the inner node, and the input device hands it to the output at every edge, so
the unit's effect hardly falls with its current. Longer input devices shrink it,
but a whole unit then balances drive against the load it adds: at L = 0.6 it
gave 0.52, 0.35 and 0.62 LSB at tt, ss and ff, and at L = 1.2 it slowed the ring.

**Fix.** d0 and d1 are the pull-up half of a unit with a 0.42/0.45 input device
(0.27, 0.25 and 0.30 LSB at tt, ss and ff in the same runs), and d2 is two of
them. A pull-down half came out at 0.46 to 0.50 LSB, but as a separate design it
differed from d0 + d1 by 0.14 LSB, and the dither's mean then stepped down at a
fraction of one half, where the model's loop would not rest.
