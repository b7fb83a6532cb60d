# tdc_dnl_mismatch, attempt 3: the lean bench

**Row.** tdc_dnl_mismatch: the worst DNL of the 16 steps under device mismatch, over 10
fixed-seed samples at tt, at most 0.5 LSB.

Attempt 2 met the row with 0.18 LSB. Its circuit stays, with one change outside the code
path: the arbiter's first flop now takes the divider edge through two `tdc_inv`, as the
line takes it through the splitter (doc/failures/tdc-arbiter-start.md). The two added
devices change the order in which the kit draws mismatch, so sample n here is not the
same draw as sample n of attempt 2. This attempt makes the bench that sign-off runs 13
times leaner, and measures the row and the corners with it.

## Bench

Attempt 2's bench ran a pre-run and five transients: an even sweep at D/2 over plus or
minus 12.5 D (51 reference periods), three halvings of each threshold's bracket (16
periods each) and 16 arbiter points, each transient after alterparam and a reset. The
third halving was dropped first, which leaves every threshold in a bracket of 1/8 step,
the resolution that `meas/tdc.py` asks for. That bench (four transients and 99 periods
after the pre-run) is the "before" below. This attempt changed the following.

- The divider comes from one PWL source whose corner list is replaced with `alter`
  between passes. alterparam needs a reset, and a reset rebuilds the netlist: 8.8 s of
  subcircuit and parameter expansion and 3 s of parsing at tt, each time.
- Beyond plus or minus 8.5 D, where no threshold lies, the saturation check takes four
  points on each side (9.5, 11, 12 and 12.5 D) in place of eight at half a step. With
  points at both 12 and 12.5 D the sweep still reaches 12 steps when the step read from
  the thresholds differs from the line's D by up to 4 %.
- The arbiter points ride in the first sweep, after the code points. They rise from one
  to the next, so no divider pulse overlaps the one before it.

That is three transients and 91 periods after the pre-run. Every range that a row names
is kept: the sweep reaches plus or minus 12.5 D, every threshold ends in a bracket of
1/8 step, and the arbiter points are those of attempt 2. On the nominal run at tt the
lean bench read every code width as the bench before it did to within one bracket (two
of 16 thresholds moved by one bracket, 3.8 ps), and on sample 1 it read the same 15 code
widths.

Tried and dropped: `chgtol=1e-15` in place of 1e-16. The pre-run took a third fewer time
points, but on the full bench at tt the thresholds moved by up to 3.6 ps (about one
bracket) against the same bench at 1e-16, the step read 30.67 ps for 30.42, and the
nominal DNL read 0.24 LSB for 0.14. The held levels need the tighter tolerance.

## CPU

Measured with `/usr/bin/time` on the decks that signoff wrote, the two benches run side
by side on the machine while other work ran on it (the lean run of sample 1 ran its last
minutes without the other beside it, which flatters it a little):

| run | before | lean |
|---|---|---|
| tt, nominal | 8.3 min | 6.9 min |
| tt, sample 1 | 8.3 min | 6.6 min |

The time points fell from 37 884 to 33 533 on the nominal run. In the runs below, the tt
run with its ten samples took 84 CPU minutes in all, and ss and ff 7.0 and 9.6, so the
whole bench takes about 100 CPU minutes against an aim of about 25. Each reference
period costs about 360 time points, nearly all at its four edges (the divider's rise and
fall, the reference's rise with the decisions and its fall with the flops' reset), and
the row needs 91 periods to bracket 16 thresholds to 1/8 step with the saturation and
arbiter points. Looser tolerances would cut the time points but move the thresholds, as
`chgtol=1e-15` did.

## Run

Schematic, tt, 1.8 V, 27 C, the nominal run and 10 mismatch samples:

    signoff sim signoff/pll.toml tdc --corner tt -j 2

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| DNL (LSB) | 0.26 | 0.14 | 0.14 | 0.13 | 0.13 | 0.13 | 0.27 | 0.13 | 0.13 | 0.14 |
| offset (LSB) | 0.18 | 0.29 | 0.22 | 0.23 | 0.18 | 0.24 | 0.25 | 0.11 | 0.28 | 0.17 |
| D (ps) | 30.7 | 30.7 | 30.3 | 30.3 | 30.3 | 30.2 | 30.8 | 30.2 | 30.3 | 30.2 |

The nominal run read offset 0.22 LSB, DNL 0.14 LSB and D 30.4 ps. No sample had a code or
arbiter error. In samples 1 and 7 the code widths alternate, between 0.74 and 1.23 steps
at worst as the 1/8-step brackets read them: near mid-code in sample 1, further out in
sample 7.

The same bench at the other corners, without mismatch:

    signoff sim signoff/pll.toml tdc --corner ss --samples 0
    signoff sim signoff/pll.toml tdc --corner ff --samples 0

| corner | offset (LSB) | code errors | DNL (LSB) | arbiter errors | D (ps) | CPU |
|---|---|---|---|---|---|---|
| ss, 1.71 V, 125 C | -0.09 | 0 | 0.13 | 0 | 39.2 | 7.0 min |
| ff, 1.89 V, -40 C | 0.42 | 0 | 0.13 | 0 | 24.2 | 9.6 min |

**Result.** Met: 0.27 LSB against 0.5 LSB at tt, in sample 7. At ss and ff the nominal
DNL reads 0.13 LSB, as at tt to the bench's resolution, and every other TDC row is met at
all three corners. No mismatch samples were run at ss or ff, so the margin under
mismatch there is not measured.
