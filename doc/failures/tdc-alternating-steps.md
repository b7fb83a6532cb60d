# TDC: codes alternately narrow and wide

**Run.** Hand sweeps at tt (4 ns reference, 4 ps steps) and the TDC bench at tt with
the switched PMOS flops: code widths alternated between about 0.75 and 1.25 steps
(DNL 0.25 to 0.5 LSB), odd and even taps apart.

**Cause.** The switches' charge kick was larger on the tap side than on the ref side,
because all 16 ref-side switches open into one stiff vref node. The held tap sat lower
than the held reference, which moved the comparison level above vref: rising taps
read late and falling taps early. An ideal fast track edge and a reversed sweep gave
the same pattern, so neither the track slope nor flop memory caused it.

**Fix.** The tap always enters the same flop input, and the output polarity is chosen
per tap instead (q for rising taps, qb for falling ones). The ref-side switch is
0.46 um against 0.42 um on the tap side, which evens the kicks at tt (code widths
within 2 ps in a 2 ps sweep) and leaves about 3 ps at ff; 0.42 and 0.55 um gave the
pattern with either sign. Eight drivers give track a fast edge.
