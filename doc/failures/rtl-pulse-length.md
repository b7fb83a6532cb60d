# Hop pulses whose length the synchroniser changes

## What failed

`tests/rtl/tb_stepcal.sv`, plant 1, N = 16: the check that a band change
reaches the DCO with its fine change flagged "fine moved 50 LSB one fclk edge
after a band switch". A one-cycle pulse had been given out for one fclk
period. The first hops also had no way to read a counted step 6 LSB off at
D = 24 ps and Kf = 1.97 MHz at 1.2 GHz, which slips 8.2 codes in one cycle,
past the TDC's +-7.

## Cause

A slot's latency into fclk is two or three fclk periods, and it can differ by
one from one slot to the next when an fclk edge falls close to the slot's
write. A pulse written into one slot and taken back in the next then lasts a
reference cycle plus or minus one fclk period, half a cycle at N = 16, and its
slip is read that much off. A reference cycle is also the shortest pulse that
slots can make.

## Fix

A slot can be marked short, and the fclk side then gives it out for exactly
one fclk period and gives the slot before it again. STEP_CAL's first hop
starts with such a pulse, 8/N of a cycle, whose slip it scales by N/8. A
pulse whose slip is over 3 codes is measured again at the same length before
a longer one follows. The harness check lets the bank change on two edges in
a row when the fine word changes with it. tb_stepcal then saw no saturated
code with the counted step 6 LSB off at every corner it runs.
