# TDC sweep: faster solver options moved the readings

**Run.** TDC probe and sweep of `benches/blockfit.py` at tt and ff, both
temperature ends (schematic), with looser options than chgtol = 1e-16.

**Cause.** A charge tolerance of 1e-15 moved the line's step by up to 0.55 ps
and 3e-16 by 0.18 ps (tt, 125 C). At 3e-16 the sweep also read one bit
differently at ff, 125 C, which moved the offset by 0.11 LSB, because a middle
threshold sits within a picosecond of one of the sweep's phases. bypass in the
probe moved the reference delay by 0.6 ps, which shifts every pulse of the
sweep, and the offset moved by 0.027 LSB at tt, -40 C.

**Fix.** The probe keeps chgtol = 1e-16 alone. The sweep adds bypass only, and
reads the same bits as before at tt and ff, both ends, its offset within
0.005 LSB.
