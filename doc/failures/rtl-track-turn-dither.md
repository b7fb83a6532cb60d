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

**Fix.** None in the dither, which keeps the rule that a short slot goes out
for one fclk period and the slot before it comes back. The fix is in the
tracking hop (failure notes on the hop designs): the phase is centred before
every whole pulse, and a hop whose phase runs away, or that cannot be centred
before its last length, gives up with the band kept and starts again after the
settling gear, so a move is never made on a jump read while the drift turns.
On that RTL with the quarter-LSB dither, tb_track passes in full: the move
first gives up once ("hop ended outside the fine range, band 21 kept"), then
moves from band 21 to 22 with the step refined to 29.61 LSB (+0.33 MHz), no
saturated code and no loss of lock. With the plant's units scaled by 0.97 and
1.03 (exploratory builds of the same bench, not kept) the step was refined
+0.33 and +0.07 MHz off, again with no saturated code, so the case no longer
turns on a few percent of unit size.
