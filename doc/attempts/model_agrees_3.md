# model_agrees, attempt 3: the dither units at two bands

**Bench, corner.** Loop bench at tt, ss and ff, as attempt 1.

**Figure before.** With attempt 2 the loop bench at tt read 46.9 %: the
transistors corrected 66.0 ps by edge 10, the model 35.1 ps. At ff it read
1.2 %, and the ss parameters of attempt 1 gave 3.6 %.

**Cause.** The model's dither units were measured at band 16 and scaled with
the mean fine step of whatever band the loop was in. At tt, band 26, that made
the four quarters 1.18 mean steps, above the step to the next whole code, so
the model's DCO stepped down by about 0.18 LSB where run (b)'s word crossed
into the next code, and the model corrected half as much. The fit on
transistors put the three units at 1.815 MHz there against 2.10 MHz in the
model.

**What was changed.** blockfit's DCO sweep measures the dither units at band 31
as well as at band 16, and the model takes each unit linear in the band between
the two (`dco.dither_bands`). At tt, band 26, the model's units came out at
0.442, 0.452 and 0.885 MHz against 0.455, 0.459 and 0.901 MHz from the fit.

**Figure.** On the tt transistor pair of attempt 2, rerun outside the bench
with the new units: 7.7 % at run (b)'s fraction (61.0 against 66.0 ps). The
bench runs on this code are in the README's loop rows.
