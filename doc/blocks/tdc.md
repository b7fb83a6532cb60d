# TDC and reference buffer

The TDC measures the time from the reference edge (stop, from the reference buffer) to
the divider edge (start, div_clk) in steps of one inverter delay D, over plus or minus
eight steps. The start edge runs down two lines of 16 inverters, one carrying it and one
carrying its complement. Sixteen sampling StrongARM flops compare tap k of one line with
tap k of the other at the instant when the stop edge has come through a replica of the
splitter and half the line, so that zero error reads mid-code. An arbiter of two kit
flip-flops gives the sign of the error for any error within half a reference period, and
the loop uses it when the code is saturated.

## Ports

| port | dir | meaning |
|---|---|---|
| start | in | div_clk; its rising edge is measured |
| stop | in | ref_clk from the reference buffer |
| q0..q15 | out | q[k] = 1 once the start edge has passed tap k at the sampling instant |
| late | out | 1 when the divider edge comes after the reference edge |

The code is c = popcount(q) - 8. It is positive when the divider leads, reads 0 for
zero error, and saturates at exactly +8 or -8 beyond eight steps. The logic captures q
and late on the falling edge of ref_clk, 10 ns after the rising edge, and both hold
until the next rising edge.

## Circuit

**Splitter and lines.** start drives three `tdc_inv` in a row to n0 and two to nb0, so
n0 falls and nb0 rises on a rising start. The first node of the short path (sb1) carries
two dummy inverter inputs, which slow it by about one stage and bring n0 and nb0 within
3 ps of each other at tt. From there the line (n0..n16) and the complementary line
(nb0..nb16) are 16 `tdc_inv` stages each, and every tap carries the same load: the next
stage, one flop switch and its wire. n16 and nb16 are loaded only by their wire, and the
16th stages are there so that n15 and nb15 see a next stage like the other taps.

At every tap one line rises while the other falls, and the two cross near mid-supply,
0.76 to 0.82 V at tt. The crossings are the thresholds. They come out evenly spaced
although each line alone alternates between a 35 ps and a 25 ps stage (the rising edge
of a `tdc_inv` is the slower), because each stage is a rising one in one line and a
falling one in the other. Skew between the lines matters: it moves the crossing level up
on odd taps and down on even ones, and the switches then hold odd and even taps at
different instants (see tdc-splitter-skew).

**Flops (`tdc_sa`, 17 transistors).** Two LVT switches feed tap k (n) and its complement
(nb) to a PMOS-input StrongARM. When track falls, the switches open and hold both
voltages. Two stages later fire falls and the StrongARM decides on the held values. A
latch of two cross-coupled inverters, set and reset by pull-downs, keeps the result while
fire is high and the StrongARM is reset. n always enters the same input, and odd taps
(n rising) use q while even taps (n falling) use qb.

An NMOS switch turns off earlier on a rising input and later on a falling one, so the
held level of a falling tap moves about ten times faster with the phase than that of a
rising tap. A flop that compared one tap with a fixed level inherited that asymmetry,
and on rising taps a flop's offset of a few tens of mV became several ps (see
tdc-rising-taps). Here every flop holds one rising and one falling input, so the held
difference moves 110 to 160 mV/ps through every threshold and an offset of 100 mV costs
about a ps. The switch charge pulls both held levels down by about 0.5 V, which the
PMOS pair takes well.

**Stop path.** The stop port drives ten replica stages r1..r10, as many as the splitter
and half the line. Eight parallel `tdc_inv` off r8 drive track (32 switch gates), and two
off r10 drive fire and clock the arbiter. Nothing else loads r1..r8, because their delay
sets the sampling instant.

**Arbiter (`tdc_arb`).** Flop x1 (dfrtp_1, D tied high) is clocked by the divider edge
after two `tdc_inv` (arbstart). It is held clear while stop and r10 are both high, which
is from just after the reference edge to the reference's falling edge half a period
later. So at the next reference edge x1 holds 1 exactly when a divider edge came in the
half period before that edge. Flop x3 (dfxtp_1) samples x1 on r10, and an inverter gives
late. The clear waits for r10, the delay in the reset path, so x3 has sampled before x1
is cleared. Because x1 holds the divider edge itself, a divider pulse that has already
ended (a lead of 3.6 ns with a 3.33 ns pulse) still reads early, while the code there
shows the pulse's falling edge in the line.

The flip-flops' clock pins load their nets by an amount that depends on their state, so
they stay off r8 and off the splitter: on a stage that times the sampling, that moved
the sampling instant by a few ps near zero error. The two stages in front of x1 delay
the divider edge as the splitter delays it into the line. Without them late flipped
6.7 to 6.9 D past mid-code at ff, close to the code's end (see tdc-arbiter-start). It
now flips 4.8 to 5.3 D past mid-code at tt (4.4 to 5.4 D over the ten mismatch samples),
3.6 to 4.1 D at ss and 5.6 to 6.1 D at ff, inside the range where the code still tells
the sign.

**Reference buffer (`refbuf`).** A six-transistor Schmitt trigger (trip points 1.2 V
rising and 0.5 V falling at tt) and an inverter (4/2 um) that drives the TDC's stop
input and the logic's clock root.

## Timing

The taps are sampled when track falls, about 0.34 ns after the rising edge of stop at
tt. The settling times below are from the same edge, measured in the bench's pre-run
with decisive inputs (every bit and late change).

| output settled | ss | tt | ff |
|---|---|---|---|
| q | 1.14 ns | 0.89 ns | 0.71 ns |
| late | 0.87 ns | 0.66 ns | 0.53 ns |

This is well inside the 10 ns to the capture edge. A decision on taps that cross exactly
at the sampling instant takes longer, and such a flop can be late, never wrong by more
than one step.

## Sizes

| device | size (um) | why |
|---|---|---|
| `tdc_inv` pfet | 2.4/0.15 | |
| `tdc_inv` nfet_01v8_lvt | 1.2/0.15 | D near 30 ps at tt with a tap and a flop switch as load |
| flop switches, LVT | 0.42/0.15 | smallest kick and load on the taps; equal, since both hold a tap |
| StrongARM tail, pfet | 2/0.15 | |
| input pair, pfet | 0.42/0.15 | |
| latch pairs | 0.84 p, 0.42 n | |
| latch set, reset | 0.84 against 0.42 | overpower the latch PMOS |
| refbuf input stacks | 2 p, 1 n | |
| refbuf output | 4 p, 2 n | drives stop and the logic's clock root |

Standard-threshold PMOS limit an inverter with a tap load to about 30 ps here, against
the plan's 28 ps. D stays within the plan's 20 to 45 ps over the corners (24.4 ps at ff,
38.8 ps at ss). At ff the code reaches 185 ps on its shorter side (7.58 steps of 24.4 ps
from mid-code), against the plan's plus or minus 160 ps.

## Transistor count and power

| part | cells | transistors |
|---|---|---|
| splitter and its dummy loads | 7 tdc_inv | 14 |
| line and complementary line | 32 tdc_inv | 64 |
| stop replica | 10 tdc_inv | 20 |
| track and fire drivers | 10 tdc_inv | 20 |
| flops | 16 tdc_sa | 272 |
| arbiter and its clock buffer | dfrtp_1, dfxtp_1, nand2_1, inv_1, 2 tdc_inv | 62 |
| TDC total | | 452 |
| reference buffer | refbuf | 8 |

The TDC draws 168 uW at tt from its own supply over a reference period with one
divider pulse (160 uW at ss, 185 uW at ff), against a budget of 1.5 mW. Nearly all
of it is switching.

## Testbench

`benches/tdc.sp` drives the reference buffer from a 50 MHz pulse source (100 ps edges)
through 50 ohm into a 1 pF pad, and start from a PWL source behind 100 ohm through a kit
buf_2, which stands in for the counter's output stage (3.33 ns pulse). Each q and late
carries 4 fF for a logic flop input and its route, and ref_clk 20 fF for the logic's
clock root behind its bridge. The TDC has a supply of its own for its power.

A pre-run of three reference periods with one divider pulse measures the line's stage
delay (taps 1 to 13 at half supply), the driver's latency, the settling times and the
power. A threshold search follows, in which every reference edge sees one divider edge
at a chosen phase.

The search works on a grid of 1/8 of the line's stage delay from -8.5 steps, which is
where the bench's earlier even sweep at half a step and its two halvings ended. Bit k
reads 1 below threshold k and 0 above it, so a threshold is found once two neighbouring
cells of the grid read 1 and 0, and every bit of every period narrows its own
threshold's bracket. The first pass tries a pair of cells for each of the two middle
thresholds, placed as if the code read +0.2 at zero error. Each later pass tries, for
every open threshold next to a found one, the pair that the found one predicts: from two
steps away first, because odd and even taps differ by up to a quarter step, at the mean
spacing of the thresholds found so far once they span four steps, and at 8 cells a step
before that. A pair that misses moves by 1, 2, 4 and so on cells the way it missed,
inside the bracket that the bits so far leave, so a wrong guess costs periods and not
accuracy. A threshold that the pair predicts right costs two periods, one that is a cell
off three. At the corners the first pass also carries four points on each side at 9.5,
11, 12 and 12.5 D for the saturation check and the 16 arbiter points (ten from -9.5 to
+9.5 ns, and six leads from 3.7 to 3.2 ns, from past the divider pulse to inside it).
The search took 6 to 9 passes and 58 to 67 periods at the corners (24 of them the
saturation and arbiter points), and 6 to 10 passes and 33 to 44 periods on the mismatch
samples, against 91 and 67 for the even sweep and its halvings. The deck prints both as
`search_passes` and `search_periods`.

A mismatch sample runs the threshold search alone. The mismatch rows read only the
offset and the DNL, and the saturation and arbiter rows are judged at the corners, so
the saturation and arbiter points are left out there. The deck reads the kit's mismatch
switch (`MC_MM_SWITCH`) to tell the two apart and writes the plan at the top of the
sweep file (`# sweep: full` or `# sweep: thresholds`).

Between passes the divider source's corner list is replaced with `alter`, which keeps
every digit of the edge times and needs no reset. q and late are read 0.5 ns before the
next reference edge. The rows are written at the end of the run, each with its planned
phase plus one common shift read from the crossings of every period of every pass. A
shift read pass by pass scattered by 0.6 ps over the short passes (see
tdc-bench-pass-shift). `meas/tdc.py` turns the rows into the figures: each bit's
threshold (the best split of the rows into ones and zeros), the step D as the mean
spacing, the offset as the mean threshold in steps, DNL from the 15 inner code widths,
code errors (a code that rises with the error, a non-thermometer pattern, or a code
other than plus or minus 8 beyond eight steps from mid-code; a bit that flickers within
a quarter step of its own threshold does not count), and arbiter errors (late against
the sign of the error beyond eight steps, or against the saturated code inside them). It
refuses a sweep in which any threshold lies between points more than 1/8 step apart.
With brackets of 1/8 step each threshold is read to within 1/16 step, so a code width,
and with it the DNL, is read to within 1/8 step. From a threshold sweep it gives the
offset, D and the DNL only, and it refuses one in which a bit does not fall.

D, the step that the README and the loop bench quote (`tdc.step_ps`), is the mean
spacing of the thresholds, (T0 - T15)/15, from the sweep. It is read to within D/120
(0.25 ps at tt), and it moves by that much when the first or last threshold moves by one
bracket. The pre-run's `line_step_ps` is the stage delay of the line alone, up to about
1 % shorter, and serves only to lay out the grid.

The bench runs with `reltol=1e-3 chgtol=1e-16 bypass=1`. With ngspice's default charge
tolerance of 10 fC the time step ignored the flops' hold nodes (about 1 fC), and the held
levels jittered by 20 mV from one point to the next (see tdc-bench-charge-tolerance).
`chgtol=1e-15` saves a third of the time points, but it moved thresholds by up to 3.6 ps
and read the nominal DNL at tt as 0.24 LSB for 0.14, so it is not used. bypass skips
devices whose terminals have not moved; against a run without it, every threshold moved
by less than 0.2 ps.

Nearly all of a run's CPU goes into about 460 time points for each reference period and
about 180 for each pass (the operating point and the idle lead-in to the first edge).
Each edge that runs down the line costs about 90 points at steps of about 6.5 ps, so the
divider's rise (with the reference's rise and the decisions), the divider's fall 3.33 ns
later and the reference's fall with the flops' reset take nearly all of them. The step
on the idle line is already 0.4 to 1 ns, and idle time costs about 25 points a period.
The bench's CPU time, from `signoff sim` runs one at a time while the machine carried
other simulations (load 4 to 5 of 8), and the time points stored (the sum of ngspice's
data rows, which does not hang on the load):

| run | CPU before (s) | CPU now (s) | points before | points now |
|---|---|---|---|---|
| tt | 182 | 110 | 33 520 | 22 284 |
| ss | 176 | 152 | 31 235 | 23 090 |
| ff | 191 | 119 | 34 794 | 26 664 |
| tt and ten samples (`--samples 10`) | 1605 | 923 | 281 019 | 171 759 |
| the bench as CI runs it (ss, ff, tt and ten samples) | 1972 (32.9 min) | 1194 (19.9 min) | 347 048 | 221 513 |

"Before" is the even sweep and its halvings at commit 81be202. One sample's deck run
twice in ngspice on this machine took 86 s and 113 s of analysis time for the same
23 495 time points, so the CPU columns carry about 30 % of noise from the machine's
load, and the time points are the fairer measure of the saving (64 % of before).

The following were tried to shorten a run and not used. Each ran the 32 edges of the
two halving passes of the nominal run at tt, against the same edges with the bench as
it was. A threshold's move is read from the probed flop's held difference at the
instant fire falls (110 to 180 mV/ps) and from the period's own edge crossings, so it is
not limited to the 1/8-step brackets.

| change | time points | threshold moves |
|---|---|---|
| largest step 5 ns for 1 ns | 2.3 % fewer | 0.29 ps rms, the bench's own scatter |
| KLU in place of Sparse | 0.4 % more, 17 % less CPU | 0.29 ps rms |
| 10 ns reference period | 3 % fewer | 0.17 ps on average |
| 6.67 ns period, the divider's fall on the reference's fall | 18 % fewer | 0.51 ps on average, 0.64 ps rms |
| `trtol=14` | 26 % fewer | 1.2 ps rms, up to 2.9 ps |
| `chgtol=1e-15` | 37 % fewer | 1.1 ps rms, up to 2.8 ps |
| `method=gear` | 56 % more | 0.5 ps rms |

A shorter period leaves the flops less time between their reset and the next sample,
and the thresholds move with it (see tdc-bench-short-slots). KLU was then run as the
whole bench at tt and on sample 1. It took 9 % less CPU, and at tt it read offset
0.209 LSB for 0.220, DNL 0.129 LSB for 0.136 and D 30.16 ps for 30.42, but two of the
16 thresholds moved by a bracket (4.3 and 3.5 ps), so the bench keeps Sparse.

Three more ideas for the search were tried in scratch decks at tt and dropped without
reaching the bench:

- A guess for every threshold from the pre-run, where tap k and its complement cross
  against the instant track falls. The shape came out as good as an even spacing, but
  the common lag between crossing and threshold ranged from -12 to -27 ps over the ten
  samples (-32 ps at ss), wider than the spread of the offset itself.
- Holding the divider high until the reference's fall, so that its falling edge runs
  down the line during the flops' reset. It saved 14 % of the points of a period and
  took more CPU, and no divider makes a pulse that long.
- One transient for all passes, with the divider's corner list replaced while the run
  is paused. After the resume ngspice placed no breakpoint at some of the new corners,
  and one divider edge came 372 ps early, so every pass starts a transient of its own.

## Measured

Schematic with estimated wire loads, runs of `signoff sim signoff/pll.toml tdc` at commit
3811fe2, no mismatch unless stated.

| run | offset (LSB) | code errors | DNL (LSB) | arbiter errors | D (ps) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.21 | 0 | 0.13 | 0 | 30.2 |
| ss, 1.71 V, 125 C | -0.08 | 0 | 0.13 | 0 | 38.8 |
| ff, 1.89 V, -40 C | 0.42 | 0 | 0.14 | 0 | 24.4 |
| tt, mismatch, 10 samples | 0.10 to 0.33 | not run | 0.13 to 0.26 | not run | 30.0 to 30.6 |

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| DNL (LSB) | 0.26 | 0.13 | 0.13 | 0.13 | 0.13 | 0.13 | 0.26 | 0.13 | 0.13 | 0.13 |
| offset (LSB) | 0.20 | 0.33 | 0.22 | 0.23 | 0.19 | 0.24 | 0.25 | 0.10 | 0.29 | 0.19 |

The limits are the specification's: offset within plus or minus 1 LSB, no code errors,
DNL under mismatch at most 0.5 LSB, and no arbiter errors. The samples run the threshold
search alone, so they give no code or arbiter errors. The last runs with the full sweep
in every sample (doc/attempts/tdc_dnl_mismatch_3.md) had none in any sample. The runs
are `signoff sim signoff/pll.toml tdc --corner ss --samples 0`, the same at ff, and
`--corner tt --samples 10` for tt and its ten samples.

Against the even sweep and its halvings (commit 81be202, the same commands), every
threshold of every run lies in the same bracket or in the next one:

| run | periods before | after | offset (LSB) before | after | DNL (LSB) before | after | D (ps) before | after | bits a bracket higher | lower | others moved (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 91 | 58 | 0.220 | 0.211 | 0.136 | 0.125 | 30.42 | 30.17 | - | 0 | 0.12 |
| ss | 91 | 64 | -0.091 | -0.078 | 0.130 | 0.125 | 39.17 | 38.85 | 13 15 | - | 0.14 |
| ff | 91 | 67 | 0.417 | 0.417 | 0.126 | 0.139 | 24.21 | 24.42 | 0 | - | 0.18 |
| sample 1 | 67 | 44 | 0.180 | 0.203 | 0.263 | 0.256 | 30.70 | 30.45 | 4 5 15 | - | 0.05 |
| sample 2 | 67 | 39 | 0.293 | 0.325 | 0.139 | 0.132 | 30.67 | 30.42 | 2 9 11 15 | - | 0.05 |
| sample 3 | 67 | 33 | 0.217 | 0.221 | 0.135 | 0.125 | 30.33 | 30.08 | 5 | 0 | 0.14 |
| sample 4 | 67 | 35 | 0.226 | 0.225 | 0.125 | 0.132 | 30.31 | 30.56 | 0 | 2 | 0.04 |
| sample 5 | 67 | 35 | 0.180 | 0.189 | 0.126 | 0.125 | 30.29 | 30.30 | 10 | - | 0.09 |
| sample 6 | 67 | 36 | 0.239 | 0.239 | 0.125 | 0.125 | 30.20 | 30.20 | 10 | 2 | 0.00 |
| sample 7 | 67 | 42 | 0.251 | 0.253 | 0.267 | 0.262 | 30.85 | 30.59 | 11 | 0 | 0.04 |
| sample 8 | 67 | 39 | 0.111 | 0.103 | 0.126 | 0.125 | 30.17 | 30.17 | - | 12 | 0.02 |
| sample 9 | 67 | 41 | 0.281 | 0.289 | 0.132 | 0.132 | 30.31 | 30.31 | 3 | - | 0.01 |
| sample 10 | 67 | 34 | 0.174 | 0.194 | 0.133 | 0.125 | 30.21 | 29.96 | 13 14 15 | 1 | 0.09 |

The thresholds that kept their bracket moved by at most 0.18 ps, from the common shift.
The others, 26 of 208 (19 up and 7 down), moved by one bracket. Such a threshold lies
close to the grid point between the two brackets, and which way that point reads hangs
on the periods before it by up to about a ps. For the 23 moves of an earlier run of the
search we read each such point again, 0.5, 0.25 and 0 ps either side of it, in a pass of
its own that rose a quarter ps a period (ngspice outside signoff). That pass sided with
the search 15 times and with the even sweep 7 times, and at ff bit 0 flickered between
the five points. So both benches read the same thresholds to within a bracket, which is
the resolution the rows are read at. The offset moved by at most 0.032 LSB, the DNL by
at most 0.013 LSB, and D by one step of D/120 where the first or last threshold moved
(tt, ss, ff and samples 1, 2, 3, 4, 7 and 10).

The single-line TDC's figures in an earlier version of this note came from a netlist that
is gone and are superseded. They are kept, with that design, in the records of the row's
first attempt (doc/attempts/tdc_dnl_mismatch_1.md).

## Notes

- Past a lead of one divider pulse (3.33 ns at N = 24) the pulse's falling edge is in
  the line, and the code there runs through 0 with the wrong slope. late reads early
  throughout. The loop moves away from that point, which is unstable for it, and lock
  detection needs 64 cycles of small codes.
- The reference buffer's added jitter is estimated, not simulated: about 0.3 mV rms of
  input-referred noise of the Schmitt stage over its bandwidth, at the pad's slew of
  at least 1 V/ns, gives about 0.3 ps rms, inside the 0.5 ps budget. The pad's kT/C
  noise (64 uV on 1 pF) adds under 0.1 ps.
