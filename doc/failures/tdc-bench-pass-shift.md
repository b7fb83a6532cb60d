# TDC bench: common shift read from a few periods

**Run.** The first runs of the bench's threshold search at tt (schematic, `signoff sim
signoff/pll.toml tdc --corner tt --samples 0`), in which each pass read the common shift of
its phases from its own periods, as the even sweep and its halvings had done.

**Cause.** A pass of the search holds 2 to 30 periods, where the even sweep held 35 to 59
and each halving 16. Each crossing of ref_clk and div_clk is read a few ps off by the time
step, so the shift of a short pass scattered by about 0.6 ps. Thresholds bracketed in
different passes moved against each other by that much: -162.22 ps for -162.88 and
-102.03 ps for -102.54 against the bench before, with the same bits at every grid point
around them.

**Fix.** The rows are written at the end of the run, and every phase takes one shift
averaged over all periods of all passes (58 to 67 at the corners, 33 to 44 on a mismatch
sample). Thresholds that read the same bits as the bench before now agree with it to 0.1 ps.
