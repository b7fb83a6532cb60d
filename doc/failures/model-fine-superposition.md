# Model: fine bits summed into a false step at mid code

**Run.** `signoff sim signoff/pll.toml model --corner tt`. In the ramp at N = 16
from -40 C (`ramp_n16_fromm40.log` in the run folder) the loop never left
ACQUIRE. The TDC code swung by 5 either way with a period of about ten reference
cycles while the fine word toggled between 63 and 64.

**Cause.** The model built f(code) from seven bit weights, each measured as one
bit's own step near mid code (bit 6 from 32 to 96). The bank's frequency is a
nonlinear function of the total drive that the bits add, so a sum of single-bit
steps is not the DCO's f(code). The weights put bit 6 at 0.5165 of the fine
range, and the model's step from 63 to 64 (w6 less the sum of the six smaller
weights) came to 0.033 of the range, about 4.2 mean LSB. The DCO steps by about
1.1 mean LSB there. The loop rests at mid code, where the model gave it four
times its loop gain.

**Fix.** The DCO sweep of `benches/blockfit.py` now reads f(code) itself at
codes 0, 15, 16, 31, 32 and so on up to 112 and 127, at band 16. That covers both
sides of every carry into the upper three bits. The parameter set holds these
codes (`dco.fine_codes`) and the share of f(127) - f(0) at each
(`dco.fine_curve`), and the model interpolates linearly between them. The model
runs of the same tt parameters with the curve in place of the weights locked at
every N and held every ramp (54 ps at worst, no LOL event).
