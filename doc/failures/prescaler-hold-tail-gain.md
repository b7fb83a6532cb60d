# Prescaler: first super-dynamic cut divided at no input

**Seen in:** scan of the prescaler alone (tap buffer, prescaler and bias, mc held at 1,
input gliding from 3.0 down to 0.18 GHz), tt, 27 C, schematic. The scan decks were
design runs and were not kept. The cut kept the read pair at 2 um and gave each
latch's hold pair its own tail of 1 unit (18 uA) beside the read tail of 4 units.
No pclk period was right anywhere in the glide, with either load. A hold tail of
1.5 units divided only above 1.7 GHz with R_hi, and 2 units made R_hi static while
R_lo still divided nowhere.

**Cause:** when a latch goes from read to hold, its outputs relax within about two
RC (near 200 ps) to the difference that the hold tail can carry, I_hold R, which
was 0.09 V with R_hi. The next latch then has to read that small value, and the
read pair, at gm/Id 11 with 36 uA a side, had a small-signal gain of 2.1 on R_hi
and 1.2 on R_lo (operating points of one latch at its balance point). The gain
round the loop in a half period stayed below one, so any difference died away.

**Fix:** the read pair is 4 um (gm/Id 15, read gain 2.7 on R_hi), the hold pair
3.33 um to keep read to hold width at 1.2:1, and the hold tail 2.5 units, so the
hold pair keeps 0.23 V on R_hi (the latch is static) and 0.12 V on R_lo, where a
held value falls from the read swing toward that within about 0.5 ns. load_sel
also adds 6 read-tail units in R_lo, which brings the R_lo read gain to 2.9,
because with 4 units on 3 kohm R_lo still divided nowhere.

**Later:** on the extracted layout R_lo with the whole 2.5 units became static at
ss, 125 C, so R_lo now holds on 1.75 units (see the failure note on R_lo's hold
gain). R_hi keeps the 2.5 units.
