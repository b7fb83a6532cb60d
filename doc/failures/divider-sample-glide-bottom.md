# Divider bench: mismatch samples printed a lower edge over the row

**Seen in:** the ten mismatch samples of the divider bench at tt, 27 C, extracted
prescaler (`signoff sim` with `--samples 10`), with the samples' glides cut to
0.65 GHz. R_hi divided right to the end of every glide, yet fin_min_ghz read at
most 0.724 to 0.754 GHz, over the 0.7 GHz of the row div_band_low_mismatch.

**Cause:** a glide that reaches its bottom prints the input rate of its last
whole, judged prescaler period, and at 10 % of frequency a prescaler period that
period lies one to two prescaler periods above the bottom: 10 to 16 % in these
runs (0.300 to 0.316 GHz for the 0.28 GHz bottom of the corner runs). The bound
was true, but too loose to show the row.

**Fix:** the samples glide down to 0.55 GHz, so that their bound lies under
0.65 GHz. That costs about 14 ns of simulated time a glide.
