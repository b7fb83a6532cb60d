# Divider bench: R_lo did not start at 1.4 GHz inside its band

**Seen in:** downward glides of the divider bench's circuit from 1.4 GHz, R_lo, ff,
125 C, schematic (design runs with the latch sizes of this cut, not kept). The
prescaler slipped within its first few judged periods, while the input was still
at 1.4 GHz, so the glide gave 1.40 GHz as R_lo's lower edge. The same load glided
from 1.0 GHz divided right from 0.81 to past 2.42 GHz. With a hold tail of 2.25
units in place of 2.5, the run from 1.4 GHz never had a right period (pclk
periods of 3, 4 and 5 cycles that did not follow mc), and with 2 units glides
from 1.6 GHz at ff, -40 C and 125 C did the same.

**Cause:** the bench powers up the prescaler inside the reset and holds the input
for 24 ns before the glide. At these corners R_lo, whose latches keep only a
small held difference, came up out of step at 1.4 and 1.6 GHz, although it keeps
dividing once it runs at those frequencies. The band measured on a glide is a
band of a running divider, so the glide must start where the divider starts.

**Fix:** both loads' glides start at 1.0 GHz, where every corner and both
temperature ends started right, and the measurement refuses a glide that does
not start at the frequency in the deck's plan. Load select probes at 0.65, 1.0
and 1.45 GHz from a reset too, so this start-up limit of R_lo would show there
if load select ever had to pick R_lo.

**Later:** R_lo now holds on 1.75 of the hold units, and on the extracted layout its
lower edge lies at 0.56 to 0.97 GHz, near or above 1.0 GHz. Its glides start at
1.7 GHz, where it started right at every corner and both temperature ends (see
the failure note on R_lo's hold gain). R_hi's still start at 1.0 GHz.
