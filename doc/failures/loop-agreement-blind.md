# Loop bench: the agreement figure could not fail a wrong loop gain

**Run.** Sampled-loop calculations of the transistor pair's response (design
review, third round), and the loop bench at tt on commit 81be202.

**Cause.** agree_pct was the rms difference of the two ten-cycle responses as a
share of the 100 ps step, which a model with half the loop gain passed at 14 %
and one with 1.5 times at 13 %. The model pair also took the loop bench's own
linear fit, its D and a TDC offset fitted from the very pair it was compared
with. On commit 81be202 the model pair corrected three times faster than the
transistors (41.1 %), on a linear DCO whose dither units were one fit LSB each.

**Fix.** The model pair runs on the DCO and TDC that blockfit's own functions
measure at the corner, at its own lock word, with the GAIN register of the
transistor pair (a setting, not a fit). agree_pct compares the correction each
reaches by edge 10; a model with 0.5 or 2 times the gain misses it by 44 to
55 % (`tests/test_meas_correction.py`).
