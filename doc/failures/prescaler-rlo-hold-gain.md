# Prescaler: R_lo static on the extracted layout, then R_lo with almost no band

**Seen in:** `signoff sim signoff/pll.toml div --corner C -j 2 --samples 0` on the
extracted prescaler, three cuts of R_lo's hold tail.

1. Hold tail 2.5 units for both loads (hold gain of R_lo 1.09 to 1.14 on the
   schematic). At ss, 125 C R_lo divided right down to the glide's bottom
   (0.21 GHz), so `prescaler_band_move` read 0 % against its 20 %. At tt it read
   66 to 93 %.
2. R_lo on 1.25 of the 2.5 units (hold gain 0.60 to 0.69). R_lo's lower edge
   rose to 0.85 to 1.0 GHz at ss and tt and above 1.0 GHz at tt, 125 C and ff,
   where the glides start, so the bench found no right period there. Started at
   1.7 GHz, R_lo at ff, 125 C divided only at its start (edges 1.700 and
   1.701 GHz).
3. R_lo on 1.75 of the 2.5 units (hold gain 0.80 to 0.92). R_lo's band is 0.56
   to 0.97 GHz at its low end and reaches 1.94 GHz or past the glide at every
   corner, and the row reads 160 % or more.

**Cause:** on the extracted layout each latch output carries 10 to 23 fF of wire
against the schematic's 2 fF estimate. With a hold gain above one the held
value settles to a level that does not fall with time, however slowly it gets
there, and with the high resistors at ss that level was enough for the next
latch at any frequency. With a gain near 0.6 the held value fell so fast that
at ff, 125 C (low resistors, lowest gain) almost no input was fast enough.

**Fix:** a switch on lo_b puts 0.75 of the hold units in the tail for R_hi only,
so R_hi keeps the whole 2.5 units (static, gain 1.7 to 2.0) and R_lo holds on
1.75 units with a gain of 0.8 to 0.9 at every corner.
