# Model: the quarter dither units against the code step

**Run.** `signoff sim signoff/pll.toml model --corner tt` and `--corner ff` on
revision accd841, the first model bench runs with the quarter-LSB dither.

**Cause.** The three units are measured alone at every curve band, and their
four quarters (d0 + d1 + d2) do not add up to one fine step. At tt they add up
to 1.29 mean LSB in bands 14 and 15 at -40 C and 0.82 in bands 25 and 26 at
125 C (1.33 and 0.84 at ff). A unit's share of the step falls as the band
rises and as the die warms, which the one-LSB units of the earlier cell did not
show (0.94 to 0.98 at every curve band on revision 460c82c). Where the quarters
pass the step, the DCO's frequency steps down by up to 0.3 LSB each time the
word crosses into the next whole code, and a ramp takes the word across 17
codes a leg in band 14 at tt (one every 2900 cycles). The ramps that start cold at N = 16 read 90.2 to
95.0 ps at tt with no band move at all (40.3 to 44.7 ps on 460c82c) and 104.3
to 106.5 ps at ff. The ramp row still holds at both corners. The bandwidth
after the ramp to -40 C at tt, N = 16, read 1.955 MHz against 1.555 MHz on
460c82c at the same gain (1.21 and 1.24 of the design's).

Model runs on the tt parameters of that run, with the units changed in the
model alone (seeds 1 to 3 for the ramps, four realisations for the response):

| units | ramps at N = 16 from -40 C (ps) | bandwidth at N = 16 after the ramp to -40 C (MHz) |
|---|---|---|
| as measured (four quarters 0.82 to 1.29) | 92.6, 90.2, 91.1 | 1.955 |
| 0.25, 0.25 and 0.5 at every band | 48.8, 48.7, 38.9 | 1.409 |
| 0.2425, 0.2425 and 0.485 at every band | 32.0, 34.8, 32.4 | 1.302 |

With the measured units scaled by 0.78 (four quarters 0.64 to 1.01) the whole
bench's 40 ramps read 32.3 to 45.8 ps, and with 0.90 up to 69.0 ps. A gap
below the next code costs the ramps far less than a step down past it. The
bandwidth row is not cured by the units, though: at 0.78 the worst place moved
to N = 24 after the ramp to -40 C, 2.057 MHz at 1.39 times the design's gain
(failure note on the gain through the drift).

**Fix.** None in this revision. The ramp row holds with 55 ps of margin at tt
and 44 ps at ff. The cell needs quarter units whose four add up to no more
than the smallest code step they meet, or units that follow the fine bank over
band and temperature as the one-LSB units did. A smaller unit also lowers the
dither's idle tone but widens the gap that the loop crosses below each code
(0.75 of a step at band 31, ss, with the present units), so the DCO bench, the
loop bench's spur and agreement figures and the model's ramps have to be run
again on a resized cell.
