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
the plan's 28 ps. D stays within the plan's 20 to 45 ps over the corners (24.2 ps at ff,
39.2 ps at ss). At ff the code reaches 183 ps on its shorter side (7.58 steps of 24.2 ps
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

A pre-run of three reference periods with one divider pulse measures D (between taps 1
and 13 at half supply), the driver's latency, the settling times and the power. Three
passes follow. In each, every reference edge sees one divider edge at a chosen phase:

- The first pass has 59 edges: 35 half a step apart over plus or minus 8.5 D, which
  bracket every threshold, four on each side at 9.5, 11, 12 and 12.5 D for the
  saturation check, and 16 arbiter points (ten from -9.5 to +9.5 ns, and six leads from
  3.7 to 3.2 ns, from past the divider pulse to inside it).
- The second and third passes have 16 edges each, one at the middle of each threshold's
  bracket, so every bracket ends 1/8 step wide.

A mismatch sample runs the threshold search alone: its first pass stops after the 35
even points. The mismatch rows read only the offset and the DNL, and the saturation and
arbiter rows are judged at the corners, so the saturation and arbiter points are left
out there. The deck reads the kit's mismatch switch (`MC_MM_SWITCH`) to tell the two
apart and writes the plan at the top of the sweep file (`# sweep: full` or
`# sweep: thresholds`).

Between passes the divider source's corner list is replaced with `alter`, which keeps
every digit of the edge times and needs no reset. q and late are read 0.5 ns before the
next reference edge, and the phase of each edge is its planned value plus the common
shift read from the crossings. `meas/tdc.py` turns the rows into the figures: each bit's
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

The bench runs with `reltol=1e-3 chgtol=1e-16 bypass=1`. With ngspice's default charge
tolerance of 10 fC the time step ignored the flops' hold nodes (about 1 fC), and the held
levels jittered by 20 mV from one point to the next (see tdc-bench-charge-tolerance).
`chgtol=1e-15` saves a third of the time points, but it moved thresholds by up to 3.6 ps
and read the nominal DNL at tt as 0.24 LSB for 0.14, so it is not used. bypass skips
devices whose terminals have not moved; against a run without it, every threshold moved
by less than 0.2 ps.

A run at a corner takes 6 to 9 CPU minutes (372 s for the nominal run at tt on a
lightly loaded machine, 516 s on a loaded one), nearly all of it in about 350 time
points for each reference period. Each edge that runs down the line costs about 90 of
them, at steps of about 6.5 ps, so the divider's rise (with the reference's rise and
the decisions), the divider's fall 3.33 ns later and the reference's fall with the
flops' reset take nearly all the points. The step on the idle line is already 0.4 to
1 ns, and idle time costs about 25 points a period. A mismatch sample, with 67 periods
after the pre-run in place of 91, takes three quarters of a corner's time: 389 s
against 516 s for the nominal run at tt, the two run side by side on a loaded machine.
At the lightly loaded rate the bench at three corners with ten samples comes to about
66 CPU minutes, against about 81 with the full sweep in every sample.

The corners' sweeps are unchanged: the nominal runs at tt and ff read every row of the
README's clean-clone run bit for bit. On samples 1 and 6 the threshold sweep read the
same bits in every period of the halving passes. Only the common shift of the first
pass moved, because it is now averaged over the 35 even points alone (by 0.07 ps on
sample 1), and the figures moved by at most 0.003 (offset and DNL in LSB, D in ps).
The table under Measured gives both.

The following were tried to shorten a run and not used. Each ran the 32 edges of the
two halving passes of the nominal run at tt, against the same edges with the bench as
it is. A threshold's move is read from the probed flop's held difference at the instant
fire falls (110 to 180 mV/ps) and from the period's own edge crossings, so it is not
limited to the 1/8-step brackets.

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

## Measured

Schematic with estimated wire loads, runs of `signoff sim signoff/pll.toml tdc` with the
bench above, no mismatch unless stated.

| run | offset (LSB) | code errors | DNL (LSB) | arbiter errors | D (ps) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.22 | 0 | 0.14 | 0 | 30.4 |
| ss, 1.71 V, 125 C | -0.09 | 0 | 0.13 | 0 | 39.2 |
| ff, 1.89 V, -40 C | 0.42 | 0 | 0.13 | 0 | 24.2 |
| tt, mismatch, 10 samples | 0.11 to 0.29 | 0 | 0.13 to 0.27 | 0 | 30.2 to 30.8 |

The limits are the specification's: offset within plus or minus 1 LSB, no code errors,
DNL under mismatch at most 0.5 LSB, and no arbiter errors. These runs had the full
sweep in every sample, so the mismatch row's code and arbiter errors come from them.
With the threshold sweep the samples give the offset, the DNL and D alone. The corners'
figures above are unchanged bit for bit (tt and ff were rerun), and samples 1 and 6
read, by run:

| run | offset (LSB) | DNL (LSB) | D (ps) |
|---|---|---|---|
| tt, sample 1, full sweep | 0.1792 | 0.2639 | 30.702 |
| tt, sample 1, threshold sweep | 0.1796 | 0.2627 | 30.700 |
| tt, sample 6, full sweep | 0.2393 | 0.1250 | 30.202 |
| tt, sample 6, threshold sweep | 0.2393 | 0.1250 | 30.202 |

| sample | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 |
|---|---|---|---|---|---|---|---|---|---|---|
| DNL (LSB) | 0.26 | 0.14 | 0.14 | 0.13 | 0.13 | 0.13 | 0.27 | 0.13 | 0.13 | 0.14 |
| offset (LSB) | 0.18 | 0.29 | 0.22 | 0.23 | 0.18 | 0.24 | 0.25 | 0.11 | 0.28 | 0.17 |

The runs are `signoff sim signoff/pll.toml tdc --corner CORNER --samples 0` for the
corners and `--corner tt -j 2` (tt and its ten samples) for mismatch. The single-line TDC's
figures in the earlier version of this note came from a netlist that is gone and are
superseded. They are kept, with that design, in the records of the row's first attempt
(doc/attempts/tdc_dnl_mismatch_1.md).

## Notes

- Past a lead of one divider pulse (3.33 ns at N = 24) the pulse's falling edge is in
  the line, and the code there runs through 0 with the wrong slope. late reads early
  throughout. The loop moves away from that point, which is unstable for it, and lock
  detection needs 64 cycles of small codes.
- The reference buffer's added jitter is estimated, not simulated: about 0.3 mV rms of
  input-referred noise of the Schmitt stage over its bandwidth, at the pad's slew of
  at least 1 V/ns, gives about 0.3 ps rms, inside the 0.5 ps budget. The pad's kT/C
  noise (64 uV on 1 pF) adds under 0.1 ps.
