# TDC: wide middle code and flickering bits under mismatch

**Run.** TDC bench at tt, 10 mismatch samples, arbiter clocked from r6, reference
edges of 0.5 ns, four points a step. DNL read 0.50 to 0.75 LSB in three samples; the
middle code was 1.2 to 1.5 steps wide, and in one sample q7 flickered over 15 ps.

**Cause.** Two things, as far as hand runs of the failing sample could separate them.
The arbiter's flip-flops hung on r6, the replica stage that times the sampling, and
their clock pins load it by an amount that depends on their state, which changes near
zero error (middle code 1.20 steps with the arbiter on r6, 1.14 on r8, 1.05 without
it). And on a 0.5 ns reference ramp the Schmitt trigger tripped between time points, so
ref_clk wandered by about 2 ps from cycle to cycle (the phase read from the crossings
scattered by 1.8 ps rms, 0.4 ps with 100 ps edges).

**Fix.** The arbiter is clocked from r8, which only starts the flops' decision. The
bench's reference source has 100 ps edges, and the code sweep takes eight points a
step over the code's range. At tt the middle code is now 1.12 steps wide and the DNL
reads 0.13 LSB.
