# pscount: P = 6 lock-up after a change of P

**What failed.** The first next-state gate of the counter,
j1 <- not(rst + j3 (p1 + j2 (j1 + p0))), counted right at every P and S in the
hand runs at tt 27 C and ss 125 C (363 MHz pclk, reset first). An exhaustive
walk of the 16 states through the gate equations then showed that at P = 6 the
pairs 010x and 101x form a two-state loop of their own. The P = 4 count passes
through 101x, so a change of P from 4 to 6 without rst could leave div_clk
toggling at pclk/2, and so could a bad `.ic` preset in the loop deck.

**Cause.** At P = 6 the gate is a plain Johnson counter (j1 <- not j3), whose
unused states form a closed loop.

**Fix.** A different next-state function of the same cost, found by searching
small series-parallel gates for one whose every state joins the count:
j1 <- not(rst + j2 + (j3 + div)(p1 + j3 p0)), div <- not(j2) j3,
mc = s1 j2 + s0 div. Every state now rejoins the count within two pclk cycles
at P = 4, 5 and 6. A tt run with no reset and P changed 4, 6, 5, 4 on the fly
gave the right count from the first full period after each change.
