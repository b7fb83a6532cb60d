# Dither: the sigma-delta's idle tone on the reference

**Run.** Dither-spectrum calculations of the first-order modulator into one-LSB
units (`tools/dither_tones.py`), and the loop bench at tt, where the lock
point's fraction had moved to 0.646.

**Cause.** fclk is f_dco / 8, three times f_ref at N = 24 and twice at N = 16.
A fraction near 1/3 or 2/3 (1/2 at N = 16) puts the modulator's fundamental on
or within a few hundred kHz of f_ref, and each carry is one fine LSB for one
fclk period. The line reached -38 dBc at ff's fine step, and the transistor
spur moved from -56.5 to -43.4 dBc with the lock point's fraction alone.

**Fix.** The modulator works in quarter LSBs on units of 1/4, 1/4 and 1/2 LSB,
and within each pair of levels one quarter toggles (block notes of the DCO and
the logic). The model's spur sweep finds the worst fraction at every corner and
the transistor run (b) is placed there.
