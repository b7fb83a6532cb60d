# TDC: late flipped close to the end of the code at ff

**Run.** TDC bench at ff, no mismatch, the two-line TDC with the arbiter's first flop
clocked straight from start. late changed from early to late between +6.7 and +6.9 D
from mid-code, about one step inside the code's saturation at +8 D (+6.2 to +6.4 D at
tt, +4.9 to +5.4 D at ss). The arbiter row was met, but a little more delay on the
divider side would have given saturated codes just past +8 D the wrong sign.

**Cause.** late flips where the divider edge reaching x1 meets r10 reaching x3. x1
saw the divider edge at start, while the line sees it only after the splitter, so the
flip sat later in the code than the replica's ten stages alone would put it.

**Fix.** Two `tdc_inv` in front of x1 (arbstart) delay the divider edge as the
splitter delays it into the line. In the bench runs of the kept netlist late flips
between +5.6 and +6.1 D at ff, +4.8 and +5.3 D at tt and +3.6 and +4.1 D at ss, so
every error beyond the code's range still has its sign.
