# Filter path in the half reference cycle

## What failed

A pre-layout timing check of `pll_ctrl` (Yosys mapping to sky130_fd_sc_hd,
OpenSTA, ss_100C_1v60, ideal clocks, no sizing) showed the path from the
falling-edge TDC capture to the filter registers at 26 ns against the 10 ns
it has, a slack of -16 ns.

## Cause

The whole chain sat in the second half cycle: popcount, code, |c|, a multiply
of the gain by |c|, 23- and 15-bit additions and the clip. Writing the
multiples of the gain as separate terms did not help, because synthesis
shares the adders of terms that a multiplexer selects between and so puts the
late |c| in front of a carry chain again.

## Fix

- The TDC is decoded ahead of the falling edge, where q and late have been
  stable since the TDC's own flops settled, and the capture holds |c| as a
  one-hot select and its sign.
- The gains and their odd multiples (3, 5 and 7 times) are registered, so the
  select only picks among settled values; the gear is a shift after it. A GAIN
  write now acts one cycle later.
- The output word is computed on 17 bits (the proportional term has no bits
  below 2^-8 LSB), and the integrator addition on 25.

The same check now gives -3.1 ns on that path at ss_100C_1v60, of which about
3 ns is one unbuffered net of fanout 23 and one of fanout 22, and +3.8 ns at
tt_025C_1v80. The routed result with the flow's repair is still to come; the
filter testbench's integer model still matches the RTL exactly.
