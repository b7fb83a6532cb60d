# TDC: rising taps read a flop's offset as 15 ps

**Run.** TDC bench at tt with mismatch, the single-line TDC (attempt 1 of
tdc_dnl_mismatch), code sweep at D/8 with `chgtol=1e-16`. Sample 1 read a DNL of
0.63 LSB: tap 1's threshold sat 18 ps early, so code -7 was 1.6 steps wide and code -6
0.4, and the other code widths alternated between about 0.75 and 1.25 steps.

**Cause.** Each flop held its tap and vref on NMOS switches whose turn-off depends on
the input. track fell in 34 ps (20 to 80 %), no faster than the taps (21 ps falling,
32 ps rising), so a rising tap turned its own switch off early and a falling tap kept
it on late. Across the threshold the held difference moved 100 mV/ps on falling taps
but only 8 to 11 mV/ps on rising ones. Flop 1 decided 0 with the held tap still 118 mV
above the held vref, an offset of about 120 mV from its pair, switches and latch, and
on a rising tap that cost 15 ps. Anything common to all flops, such as the level of
the shared vref or the track edge, moves every rising tap the same way, which is the
likely source of the alternation. A taper in front of track (22 ps fall) only
raised the rising taps' slope to 13 to 16 mV/ps.

**Fix.** A second line carries the complement of the start edge, and every flop
compares tap k with complementary tap k. Each flop then holds one rising and one
falling input, and its held difference moves 110 to 160 mV/ps for odd and even taps
alike. vref is gone.
