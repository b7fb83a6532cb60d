# tdc_dnl_mismatch, attempt 2: complementary taps

**Row.** tdc_dnl_mismatch: the worst DNL of the 16 steps under device mismatch, over 10
fixed-seed samples at tt, at most 0.5 LSB.

## Analysis

We ran the single-line TDC of attempt 1 again with fine sweeps (1 to 2 ps a point) that
record each flop's held levels just before fire falls, the instant of its decision and
its output.

- **Sample 4, bench options of attempt 1.** Tap 7 is a rising tap. Across its threshold
  the held difference (tap minus vref) moved only 11 mV/ps, and it scattered by 18 mV rms
  from point to point, so the bit flickered over 2 ps. The same sweep with
  `chgtol=1e-16` scattered by 5 mV and flickered no more (see
  doc/failures/tdc-bench-charge-tolerance.md). The full bench on this sample read
  0.25 LSB, not the 0.63 LSB of the CI run.
- **Sample 1, `chgtol=1e-16`.** DNL 0.63 LSB. Tap 1 (rising) read as not passed 18 ps
  too early. Flop 1 decided 0 while its held tap was still 118 mV above its held vref,
  so the flop's offset was about 120 mV (its pair, switches and latch together). The
  held difference moved 8 mV/ps there, which turns 120 mV into 15 ps. The other codes
  alternated between about 0.75 and 1.25 steps wide.
- **Why rising taps.** On falling taps the held difference moved about 100 mV/ps. An
  NMOS switch turns off when track falls to one threshold above its input, so a rising
  input turns its switch off early and a falling one keeps it on late. track fell in
  34 ps (20 to 80 %), no faster than the taps (21 ps falling, 32 ps rising), so the
  effect was large: the held level of a rising tap trailed the tap, that of a falling
  tap ran ahead of it.
- **Ruled out as the main cause.** Stage delay mismatch: D, the mean of 12 stages,
  varies by 0.11 ps rms between samples, which is about 0.4 ps rms for one stage.
  Decision time: near a threshold the flops took up to 0.4 ns (sample 4, tap 7), well
  inside the 10 ns to the capture edge, and flop 1 decided a clear 118 mV the wrong way,
  which is offset, not slowness. Kickback from the pair and the tail onto the floating
  hold nodes is part of that offset, and a faster flop would not remove it.
- **Tried and dropped.** A taper in front of track (one `tdc_inv` off r5 into eight)
  sharpened its fall to 22 ps, but rising taps still moved only 13 to 16 mV/ps.
  Inverters cannot make track much faster than the taps they sample.

So the fix had to give every flop the same, steep held slope rather than a faster
decision.

## Change

- A second line carries the complement of the start edge. A splitter gives n0 three
  stages after start and nb0 two, with two dummy inputs on sb1 so that they arrive
  within 3 ps of each other.
- Every flop compares tap k of the line (n) with tap k of the complementary line (nb).
  One of its inputs always rises and the other falls, and in a nominal run the held
  difference moved 110 to 160 mV/ps through the thresholds of taps 6, 7 and 8 alike.
- vref is gone, and both flop switches are 0.42 um.
- The replica has ten stages (splitter and half the line). track hangs on r8, fire and
  the arbiter on r10.
- A first cut with one dummy input on sb1 left 8 to 18 ps of skew and code widths of
  0.64 and 1.40 steps (doc/failures/tdc-splitter-skew.md).

The bench changed in the same step: `reltol=1e-3 chgtol=1e-16` in place of
`reltol=1e-4`, and an even sweep at D/2 with three halvings of each threshold's bracket
(brackets of 1/16 step) in place of the sweep at D/8. On the single-line TDC at tt the
new bench read offset 0.01 LSB, DNL 0.13 LSB, D 30.4 ps and no code or arbiter errors,
against 0.06, 0.13, 30.4 and none in CI with the old one.

## Run

Schematic, tt, 1.8 V, 27 C, the nominal run and 10 mismatch samples:

    signoff sim signoff/pll.toml tdc --corner tt -j 2

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| DNL (LSB) | 0.13 | 0.07 | 0.13 | 0.06 | 0.13 | 0.18 | 0.14 | 0.13 | 0.07 | 0.13 |
| offset (LSB) | 0.32 | 0.42 | 0.31 | 0.33 | 0.29 | 0.37 | 0.36 | 0.25 | 0.40 | 0.30 |

The nominal run read offset 0.32 LSB, DNL 0.13 LSB and D 30.3 ps. No sample had a code
or arbiter error. The worst code, in sample 6, is 0.82 steps wide.

**Result.** Met: 0.18 LSB against 0.5 LSB. The kept design adds two stages in front of
the arbiter, and its figures at tt, ss and ff are in attempt 3 and doc/blocks/tdc.md.
