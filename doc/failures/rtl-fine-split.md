# Fine word split across the clock domains

## What failed

The closed-loop testbench (`tests/rtl/tb_loop.sv`, 200 ps reference step at
N = 24, Kp = 11/128, Ki = Kp/40) locked, but after lock the phase error
reached 43 ps with 18.9 ps rms, where the TDC step alone (28 ps) allows about
8 ps rms. The error moved in steps of one fine LSB held for about one
reference cycle, and only when the word crossed an integer.

## Cause

The integer fine word was driven from the reference domain on the filter's
edge, while its fraction reached the dither through the synchroniser, two to
three fclk periods and one reference cycle later. When the word crossed an
integer, for example from 63.9 to 64.1, the DCO saw the new integer with the
old fraction (64.9) until the fraction arrived. That is almost one LSB for
20 to 40 ns, 25 to 50 ps of divider-edge error at 1.2 GHz. A fraction written
into the crossing from the registered word also lagged a whole reference
cycle.

## Fix

The whole 15-bit word now crosses into fclk, written on the same edge as the
filter update, and both `fine` and `dith` come from fclk registers, so the
integer and the fraction change on the same fclk edge. The same testbench
then gave 15.8 ps worst and 7.2 ps rms after lock.

The fractional part of every correction, which is most of it in lock, reaches
the DCO two to three fclk periods after the filter edge in either scheme, so
the loop's latency is one reference cycle plus that time (13 to 20 ns at
150 MHz fclk, 20 to 30 ns at 100 MHz). The loop model takes it from the RTL.
