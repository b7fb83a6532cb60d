# Model: the loop gain leaves its band at the far end of a ramp

**Run.** `signoff sim signoff/pll.toml model --corner C` at tt, ss and ff
(revision 460c82c), the response after a 1 ms ramp from one temperature end to
the other, N = 16, 20 and 24, four realisations each.

**Cause.** GAIN_CAL sets Kp and Ki from Kf / D at the temperature of the cold
start, and nothing in lock corrects them as the die drifts: with the code at 0
in nearly every cycle, the logic sees nothing of the gain. After a ramp the gain
was 0.62 to 1.49 times the design's (0.77 to 1.39 at tt). At ff the bandwidth
after a ramp to -40 C read 1.768 MHz at N = 16 and 3.334 MHz at N = 20 (gain
1.41 and 1.49), against the specification's 0.6 to 1.6 MHz; every other place
at every corner held the band, and the peaking stayed under 2.5 dB everywhere
(2.25 dB at worst, ff, N = 20 after a ramp to 125 C).

On revision accd841 (quarter-LSB dither, tracking hops) at tt and ff the gain
after a ramp was 0.70 to 1.48 times the design's, and the bandwidth after a
ramp to -40 C read 1.955 MHz at tt, N = 16 (gain 1.21), and 1.689 MHz at ff,
N = 24 (gain 1.35). At tt the row is now missed too: at a gain of 1.2 to 1.5
the figure swings between 0.9 and 2 MHz with the dither's details (failure note
on the quarter units against the code step), where every cold start, at 0.99
to 1.04 of the design's gain, read 1.09 to 1.38 MHz.

**Fix.** Not in this revision. The gain can only be held through the drift with
the TDC's reference dither, which gives the loop a code to correlate against;
the background gain estimate comes with it. Until then the bandwidth and peaking
rows are judged at the ramp ends as they are, and the tt and ff bandwidths stand
as unmet.
