# Logic bench: the move as the drift turns fails with quarter-LSB units

**Run.** `tests/rtl` tb_track on the plant, after the dither moved to
quarter-LSB units (the plant weighs d0, d1 and d2 as 1/4, 1/4 and 1/2 LSB).

**Cause.** In the case "a move as the drift turns", at twice the specified
drift rate, the step from band 21 to 22 was refined to 31.50 LSB, 2.75 MHz from
the truth, and the move saw 3 saturated codes and a loss of lock; the two cases
after it inherit the loss. Before the change the same move kept 29.08 LSB
(-0.46 MHz). The case sits at the edge of the tracking design: with the old
one-LSB dither and the plant's units 3 % large, the same move was refined to
33.22 LSB (+5.04 MHz) with 4 saturated codes. The refinement takes the
integrator's difference while the drift turns, and a few picoseconds more or
less in the trajectory decide it.

**Fix.** None in the dither. The case is left failing in tb_track and is listed
as a miss for the tracking's refinement.
