# Divider: bias current spread too wide over PVT

**Seen in:** operating-point sweep of `bias_bm` (tt 27 C; ss with high resistors and
ff with low resistors, each at -40 and 125 C). The first cut, a strong-inversion beta
multiplier (W/L = 1, K = 4, 10 kohm) whose diode fed the tails directly, gave 11.5 to
31.7 uA, outside the 13 to 27 uA (20 uA +-35 %) of the plan.

**Cause:** in strong inversion the current goes as 1/(mu R^2). Mobility falls with
temperature and the resistor spreads +-14 % with process, so the two push the
current apart at ss -40 C and ff 125 C.

**Fix:** the core now runs in moderate inversion (W/L = 20, K = 8, 3 kohm), where the
current depends far less on mobility, and a PMOS output branch carries 0.6 of the
core current into a W/L = 1 diode that the tails mirror. In the divider testbench
one tail unit on nbias carries 13.5 uA (ss, -40 C) to 24.7 uA (ff, 125 C), 17.9 uA
at tt, 27 C.
