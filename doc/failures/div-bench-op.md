# Divider testbench: no operating point at tt, 125 C

**Seen in:** divider bench, tt, 125 C, second load-select run (1.0 GHz). ngspice's
dynamic gmin stepping, true gmin stepping and source stepping all failed, and the
transient operating point was still running after 14 minutes. The 0.65 GHz run
before it had needed several minutes for the same point. A standalone operating
point of the same deck converged only by source stepping.

**Cause:** the tap source is at half rail at t = 0, so the tap buffer sits in its
high-gain region, both clock switches of every flip-flop are half on, and all six
latches, the pclk converter and the counter's dynamic flip-flops are at or near
their metastable points at once. With the clock held at a rail the same circuit
converges at once.

**Fix:** the bench now ramps the supplies of the tap buffer, prescaler, counters and
control buffers from 0 to vdd in the first nanosecond, inside the reset, and keeps
only the bias on at t = 0. The operating point is then the bias alone (0.04 s at
tt, 125 C), and the flip-flops wake up and settle before the first counted
period. The closed-loop deck starts with the ring held at a rail by its .ic, where
the prescaler's operating point converges by dynamic gmin stepping.
