# Divider bench: an output delay near one input period read as a miscount

**Seen in:** `signoff sim signoff/pll.toml div --corner tt -j 2 --samples 0` on the
extracted prescaler. At 125 C the count at 1.35 GHz, N = 16, read one period of
17 after the reset, and R_hi's top at -40 C read 1.568 GHz, against 2.19 GHz on
the schematic.

**Cause:** the divider's delay from the tap edge was within 30 ps of one input
period (741 ps at 1.35 GHz) and drifted across it in the first periods after the
reset (28 ps early, then 5.5 ps early, then 1 and 3 ps late). Counting the input
edges between two output edges then reads 17 where the period was 16 cycles and
22 ps. Along an upward glide the delay in input periods grows with the frequency,
so the same thing ended the band early.

**First fix, which failed:** each output edge less the lag of the first one
marked its starting input edge. That lag is the delay only while the delay is
under one input period. On R_lo's downward glides from 1.7 GHz the delay was
longer than a period at the start, and the marks slid half a period as the input
slowed: the model bench's caldiv window at ss ended at 0.94 GHz, which made load
select fail in the model (error 4), and R_lo's lower edge at ss, -40 C read
0.957 GHz.

**Fix:** `meas.periods.phase_cycles` gives each output edge the input's phase
there (its edge index, interpolated between input edges) and counts a period as
the rounded difference. A fixed delay drops out, and on a glide the delay moves
a count only by the change of frequency over one delay, a small part of a
cycle. The divider, prescaler and model benches all use it. On the same run
files the tt count reads 0, R_hi's top lies past the glide (2.39 GHz) and R_lo's
lower edge at ss, -40 C reads 0.552 GHz. The tests hold a delay drifting across
an input edge, a delay of more than one period on a downward glide, and a real
slip in both directions.
