# Prescaler and divider bias

The prescaler divides the ring's tap clock by 4 (mc = 0) or 5 (mc = 1) and hands
pclk to the P/S counters. It is built from three super-dynamic read/latch
flip-flops clocked at the input rate, in the manner of the reference divider
("Design of a variable integer-N frequency divider for RF PLLs using super-dynamic
circuits", section III): each latch has a read pair and a narrower cross-coupled
hold pair, read to hold width 1.2:1, with res_high_po loads whose value can be
switched to move the cell's band. Each hold pair has a tail of its own, smaller
than the read pair's, so that with R_lo a held value decays and the cell has a
lower band edge, while with R_hi it holds. A beta multiplier (`bias_bm`) sets
every tail.

## Operation

The three flip-flops A, B and C all load on the rising edge of ck:

| flip-flop | cell | next state | role |
|---|---|---|---|
| A | `oe_latch` | not (B or C) | operation stage |
| B | `sd_latch` | A | with A, the divide-by-4 loop |
| C | `oe_latch` | B and mc | odd/even stage |

With mc = 0, C stays 0 and A, B run as a two-stage twisted ring: ABC goes
000, 100, 110, 010 and back, four input cycles. With mc = 1, C copies B one
cycle late and adds the state 001: 000, 100, 110, 011, 001, five cycles. In
logic, every one of the eight states reaches the running cycle within two input
cycles, so the prescaler needs no reset. With R_lo, whose held values decay, the
prescaler divides only inside R_lo's band, whose lower edge lies between 0.42 and
1.08 GHz (see The two loads).

pclk is not B, made CMOS by `cml2cmos`. It rises just after the clock edge that
leaves 01x, which is the edge where C samples mc for the extra state. The counter
changes mc after pclk rises, and the new value is first sampled one pclk period
later, so mc has a whole pclk period (at least 2.7 ns at 1.45 GHz) to settle, and
the value at a pclk rising edge sets the length of the pclk period that it
starts. mc enters the odd/even stage as a 0.35 V CML pair (mcp, mcn), because a
full-swing mc edge that lands on a clock edge flips the odd/even master (see the
failure note on the mc kick).

## Ports

| port | dir | level | function |
|---|---|---|---|
| VDD, VSS | | 1.8 V | supply |
| ck, ckb | in | CMOS | tap buffer outputs; ck rising is the active edge |
| mc | in | CMOS | 1 divides by 5, 0 by 4; sampled at the pclk rising edge |
| load_sel | in | CMOS | 0 selects R_hi, 1 selects R_lo |
| nbias | in | analog | gate of the W=1 L=1 tail unit, from `bias_bm` |
| pclk | out | CMOS | input / 4 or / 5, high 2 or 3 input cycles, low 2 |

`bias_bm` has ports VDD, VSS, nbias and pbias (the gate of its PMOS mirror).

## The super-dynamic flip-flop

Each flip-flop is a master latch (transparent while ck is low) and a slave latch
(transparent while ck is high). Each latch is a read pair (W = 4 um, L = 0.15 um)
and a narrower cross-coupled hold pair (W = 3.33 um), read to hold width 1.2:1 as
in the reference cell, and each pair has a tail of its own: 4 units (about 72 uA
at tt) under the read pair and 2.5 units (about 45 uA) under the hold pair. The
clock comes rail to rail from the tap buffer and switches the read tail on while
the latch is transparent and the hold tail on while it holds, so the hold pair
never sees more than its own small tail.

With load_sel = 1 (R_lo), an NMOS switch adds 6 more units to each read tail, so
a latch reads with 10 units on 3 kohm, and another switch, on with R_hi only,
takes 0.75 of the 2.5 hold units away, so the hold pair keeps 1.75 units.

Every latch has tails of its own. A first cut shared one tail between the two
latches of a flip-flop (master read with slave hold, master hold with slave
read), which let another latch's inputs starve the holding pair during a clock
edge; it failed under mismatch (see the failure note on the shared tail).

In the operation and odd/even stages the master's read pair is a merged gate:
two parallel devices (x, y) pull the true output low (NOR) and a series pair of
twice the width pulls the other output low (NAND of the complements), so the
stage reads not (x or y) with no extra level. C uses it with x = not B and
y = not mc, which gives B and mc.

Each output has R1 = 3.0 kohm next to the drain and R2 = 2.0 kohm to VDD
(res_high_po, W = 0.69 um). A PMOS switch (W = 3 um), driven by the inverse of
load_sel, ties the two R1/R2 midpoints of a latch together. Open, each side sees
R_hi = 5 kohm; closed, the midpoints are a virtual ground for the difference and
each side sees R_lo = 3 kohm.

## The two loads

load_sel picks one of two loads, and with it one of two kinds of latch:

| | R_hi (load_sel = 0) | R_lo (load_sel = 1) |
|---|---|---|
| load on each output | 5 kohm | 3 kohm |
| read tail | 4 units | 10 units |
| hold tail | 2.5 units | 1.75 units |
| hold gain gm R, six corner and temperature ends | 1.70 to 1.99 | 0.80 to 0.92 |
| kind of latch | static | dynamic |
| lower band edge, N sweep | none: divides down to the sweep's 0.3 GHz bottom at every N | 0.42 GHz (ss, -40 C, N = 21) to 1.08 GHz (ff, 125 C, N = 21) |
| upper band edge, N sweep | 1.93 GHz (ss, -40 C, N = 18) to at least 3.44 GHz | 2.11 GHz (ss, -40 C, N = 19) to at least 3.76 GHz |
| prescaler power at N = 23 (R_hi at 1.45 GHz, R_lo at 1.7 GHz) | 0.79 to 1.65 mW | 1.16 to 2.49 mW |

R_hi holds with a gain of 1.7 to 2.0, so it is a static latch with no lower
edge. It buys the whole low end of the range at the lower power, and load
select picks it at every corner, because it passes all its probes. R_lo holds
with a gain under one, so it is a dynamic latch: it has a lower edge, and in
exchange its top lies 4 to 55 % above R_hi's at the same N and corner (more
where R_lo's top lies past the sweep's glide) at 42 to 59 % more power. Nothing in
the specification's range needs R_lo's extra top, since R_hi reaches 1.93 GHz
or more everywhere. The dynamic load is kept because it is the reference's
technique, a lower edge that the load moves, and the prescaler bench counts
with it inside its band at every corner (row prescaler_rlo_counts).

### How the load moves the band

When a latch goes from read to hold, the read tail stops and the outputs relax,
within a few RC, toward what the hold pair can keep on the load. The hold pair's
gain at the balance point (gm of a hold device times the nominal load, from
`python3 benches/dev/hold_gain.py` on the `sd_latch` netlist) sets the outcome.
With R_hi the gain is well above one, so the hold pair regenerates the read
value and keeps it for as long as the clock holds. With R_lo the gain is under
one, so the held difference decays toward zero with a time constant of a few
hundred picoseconds on the extracted wiring. While the input is fast the next
latch reads the held value before it has fallen far. Below some input
frequency it reads too small a remainder and the prescaler misses a state:
that is R_lo's lower band edge, the dynamic behaviour of the reference's cell.
The extra read current of R_lo keeps its read gain near 2.9 on the smaller
load, which is what lets R_lo divide at all.

The edge depends on N, because N sets how the divide-by-5 states fall in the
pclk sequence. With S = 0 (N = 16, 20, 24) the prescaler never swallows, and at
ss R_lo's edge is 0.43 to 0.51 GHz there against 0.60 to 0.61 GHz at N = 19,
where three periods in four swallow. No one N is worst at every corner (see
Runs outside CI), so the divider bench glides at N = 23 and at the two N that
the sweep puts at the extremes most often.

A glide can also carry R_lo below where it counts from a reset: at tt, -40 C,
N = 17, R_lo glided right down to 0.64 GHz but counted periods of 16 at
0.7 GHz from a reset. In the sweep R_lo miscounted at 0.7 GHz at tt at every N
that swallows, and at ff everywhere, where its edge lies above 0.87 GHz (see the
failure note on R_lo's glide and count). R_lo's lower edge from a glide is
therefore optimistic, which makes the band move that it gives the smaller
figure.

Note that R_lo's read swing is large, so at full swing its low output sits near
1.1 V and the read device that is on leaves saturation. This limits R_lo's swing
rather than its function, but it is one reason not to give R_lo more read
current.

## Sizes and why

| device | size | reason |
|---|---|---|
| read pair | 4 / 0.15 um | gm/Id about 15 at 36 uA a side: read gain 2.7 on R_hi |
| hold pair | 3.33 / 0.15 um | read to hold 1.2:1; a longer hold pair couples its source step into the outputs (failure note) |
| NAND pair of the merged gate | 8 / 0.15 um each | the series pair conducts like one read device |
| NOR legs of the merged gate | 4 / 0.15 um each | as the read pair |
| read clock switch | 4 / 0.15 um | small drop at 10 units (R_lo) |
| hold clock switch | 1 / 0.15 um | carries 2.5 units; a small gate on the clock |
| R_hi hold switch | 1 / 0.15 um, gate lo_b | adds the 0.75 unit for R_hi only |
| read tail | 1 / 1, mult 4 | 4 units of nbias, same L as the bias diode |
| hold tail | 1.75 / 1, and 0.75 / 1 behind the R_hi hold switch | 2.5 units on R_hi, hold gain 1.7 to 2.0 (static); 1.75 on R_lo, hold gain 0.8 to 0.9, so R_lo reads a decaying value |
| R_lo read tail | 1 / 1, mult 6, behind an NMOS switch 4 / 0.15 um | read gain 2.9 on 3 kohm |
| load switch | PMOS 3 / 0.15 um | on-resistance well under R2 |
| mc to CML | pair 1 / 0.15, 4.3 kohm, 4 units | 0.35 V swing, like the flip-flop outputs |
| pclk converter | pair 2 / 0.15, PMOS mirror 6 / 0.15, 4 units | output swings 0.5 to 1.8 V; the inverter after it trips near 1.2 V |
| bias core | 10 / 0.5 (M1), 10 / 0.5 mult 8 (M2), 3 kohm | moderate inversion, where the current depends least on mobility |
| bias output | PMOS 4.7 / 1 into an NMOS 1 / 1 diode | 0.6 of the core current, the unit that the tails copy |
| start-up | PMOS 0.42 / 8 pull-up, NMOS 1 / 1 and 0.42 / 1 | pulls pbias low until nbias rises |

Device count: 96 transistors and 26 resistors in the prescaler (A 28, B 26,
C 28, converter 14) and 9 transistors and one resistor in the bias, 105
transistors in all.

## Divider testbench

`benches/div.sp` runs the whole divider: tap buffer, prescaler, P/S counters and
bias, with every control bit through a kit buffer and div_clk loaded with 10 fF
for the TDC input. The tap is a source with 80 ps edges behind 500 ohm. The
circuit and the runs are in `benches/divider_runs.sp`, which the prescaler bench
includes as well. Every run that judges a latch keeps its largest time step at
20 steps an input cycle and never over 29 ps, because a dynamic latch's verdict
moves with the step: at 67 ps R_lo failed at 0.75 GHz where it passes at 29 ps
(design review, finding X10).

The bench runs at three N besides its counts: N = 23, the worst N of the N
sweep (the one at which R_lo's lower edge lies highest at the most corner
points) and the N of the least band move (R_lo's lower edge lowest). The last
two come from `benches/div_worst_n.sp`, which `make divider-sweep` writes (see
below). Load select runs at N = 23 and the worst N, the glides at all three.

### Walks

Load select and the counts are walks. A walk runs the divider from one reset
through a list of divider periods, each with its own N and input frequency,
with no further reset. A short pilot run finds the anchor, the first div_clk
edge at least 12 input cycles after the reset, when the counter has rejoined
its cycle. The main run repeats the pilot exactly up to the anchor, and from
there every div_clk edge is predicted, so N and the frequency change only at
period ends:

- P and S change two input cycles before a div_clk edge. The counter is then in
  its last state (0010), where mc is 0 whatever S is and the next state is
  still to be decided, so the period before runs its old N and the one after
  its new N, with no period of an in-between length.
- The input frequency switches on the input's high plateau just after a
  div_clk edge, so a period at a new frequency starts with one or two input
  cycles at the old one.

Each walk takes its frequencies from the fastest, where the start-up is
shortest, and at each frequency its N forward and backward in turn:

| walk | N | inputs (GHz) | periods at each N and input |
|---|---|---|---|
| select (R_hi, then R_lo only if R_hi fails) | 23, worst | 1.45, 1.0, 0.65 | 1 |
| count (the chosen load) | 16 to 24 | 1.35, 1.0, 0.7 | 1 |

`meas/divider.py` finds the anchor again and refuses a walk whose anchor is not
the pilot's, or whose input runs at another rate than the plan says, up to the
first wrong period. From the anchor the k-th whole div_clk period must span the
k-th planned N. A wrong period, a missing one (the output stopped) and one past
the plan each count as one miscount. After a wrong period the plan's changes
no longer fall at period ends, so later periods can be wrong for that alone.
Load select passes a load at a probe input when every period there, at both N,
is right, and picks R_hi when it passes at all three probes, else R_lo when it
does, as the logic's rule does. The deck checks the number and place of the
div_clk edges only to pick the load for the later runs, and the measurement
refuses a run whose load disagrees with the rule.

Every period is counted from the input's phase at its two edges, because the
divider's delay can sit within a few picoseconds of a whole input period and
drift across it (see the failure note on the lag count).

### Glides

Each load glides at every N of the run from inside its band, held past the
first div_clk edge, then down at 10 % of frequency a prescaler period, as the
model bench glides. R_hi starts at 1.45 GHz and R_lo at 1.7 GHz, where it
starts right at every corner. The range ends at the first pclk period that is
not 4 or 5 input cycles or does not follow mc.

The glides span what the rows need. The start bounds the upper edge from
below, so the upper edge prints as at least 1.45 GHz (the row needs 1.35). R_lo
glides down to 0.35 GHz, under the lowest lower edge of R_lo that the N sweep
found (0.42 GHz at ss, -40 C), and R_hi down to 0.28 GHz, so that R_hi's bound
lies near 0.3 GHz and R_lo's lowest edge over it still shows the move of the
row prescaler_band_move. An edge past a glide's end prints as the glide's last
right period, with its past_glide flag set to 1 and a note line, so it is a
bound: R_hi's lower edge is at most what is printed, and band_move_pct computed
from it is a lower bound of the move. When R_lo shows no lower edge above its
bottom, band_move_pct prints -100, because the move is not shown.

### Figures

The rows read the selected load, worst over the N of the run: miscounts (the
count walk), fin_min_ghz (the highest lower edge) and fin_max_ghz (the lowest
upper edge). For each load the bench prints its edges at each N
(rhi_fmin_n23_ghz and so on) and the worst over N (rhi_fmin_ghz, rhi_fmax_ghz,
rlo_fmin_ghz, rlo_fmax_ghz), and band_move_pct, the least of
100 (rlo_fmin / rhi_fmin - 1) over the N, with the N where it is least
(band_move_n). When no load passes load select, it prints miscounts = 1000,
fin_min_ghz = 99 and fin_max_ghz = 0, so every divider row fails. It also
prints the prescaler's supply power with the selected load over the select
walk's period at N = 23 and 1.0 GHz (prescaler_mw), each load's power over the
hold of its glide at N = 23 (rhi_prescaler_mw at 1.45 GHz, rlo_prescaler_mw at
1.7 GHz), and the current of one tail unit on nbias (bias_ua).

A mismatch sample is judged only on the lower band edge of the selected load
(the row div_band_low_mismatch), so it runs load select and that load's
downward glides at N = 23 and the worst N, and leaves out the counts and every
other glide. The glides stop at 0.55 GHz, because the last period that a glide
judges lies 10 to 16 % above its bottom: with a bottom of 0.65 GHz the samples
printed 0.72 to 0.75 GHz, bounds over the row's 0.7 GHz for a load that divides
further down. The deck reads the kit's MC_MM_SWITCH to know that it is running
a sample.

## Prescaler testbench

`benches/pre.sp` is the bench of `signoff/prescaler.toml`: the extracted
prescaler alone, driven by the tap buffer's schematic and loaded by the P/S
counter's schematic, with the bias, control bits through kit buffers and the
same tap source as the divider bench. It shares the divider bench's circuit
and runs, and makes the same select walk. Then it walks with the chosen load
(row prescaler_counts) and with R_lo inside its band whatever load select
picked (row prescaler_rlo_counts), two periods at N = 23 and two at the worst N
at each input:

| walk | load | inputs (GHz) |
|---|---|---|
| count | the chosen load | 1.35, 1.0, 0.7 |
| band | R_lo | 1.7, 1.35 |

From the anchor on, every pclk period must last 5 input cycles where mc is 1 at
its starting edge and 4 where it is 0, so both moduli are judged at every
input, about 18 pclk periods at each. A pclk that stops part-way counts the
periods it missed at the inputs of the cycles it missed. `meas/prescaler.py`
prints each walk's miscounts at each input, their sums (miscounts,
rlo_miscounts) and the periods judged, and refuses an input with fewer than 12
judged periods.

## Runs outside CI

`make divider-sweep` runs the divider bench in its sweep mode
(`benches/divsweep.toml`, divmode = 1) at every N from 16 to 24, at each corner
and both temperature ends, about 110 CPU minutes. At each N both loads glide
down to 0.3 GHz and up to 4 GHz, and count two periods at each of 0.7, 1.0 and
1.35 GHz in a walk at that N. `meas/divsweep.py` writes the record
`doc/divider_sweep.md` with the commit the runs were made on, and
`benches/div_worst_n.sp` with the worst N and the N of the least band move,
each the N that stands at that extreme of R_lo's lower edge at the most corner
points. The sweep is run again whenever the prescaler or the counter changes.
The recorded sweep (commit 3729dc5, 102 CPU minutes) capped its steps at 25 ps,
the bench now at 29 ps. R_lo's lower edge was highest at N = 23, 22, 19, 19,
16 and 21 at tt, ss and ff, -40 and 125 C, so N = 19 is the worst N. It was
lowest at N = 20, 19, 21, 20, 19 and 23; N = 24 lands on the same glide period
as N = 20 at tt, -40 C, and N = 16, 21 and 24 do at ss, 125 C. N = 19, 20, 21
and 24 then stand lowest at two points each, and the tie goes to the lowest
edge, 0.42 GHz at N = 21. The bench therefore runs at N = 23, 19 and 21.

`make divider-halfstep` runs the divider and prescaler benches at one
temperature end of each corner twice, at their own step and with every step
halved (stepscale = 0.5), and writes `doc/divider_halfstep.md` with both runs'
figures and row verdicts, about 40 CPU minutes. It fails when a verdict or the
chosen load differs.

## Results

Divider testbench on the extracted prescaler (capacitance only) with the tap
buffer, counters and bias on their schematics, `signoff sim signoff/pll.toml
div --corner C --samples 0` at both temperature ends (commit 201ae50; a549270
changed only the mismatch samples' glides). ss is 1.71 V with high resistors
and capacitors, ff 1.89 V with low ones. The bench ran at N = 23, 19 (the worst
N) and 21 (the least move). A figure written "at most" or "at least" lies past
its glide and is a bound: R_hi divides down to the glide's bottom everywhere,
and every upper edge is at least the glides' 1.45 GHz start.

| run | R_lo lower, N = 23 | N = 19 | N = 21 | R_hi lower, worst N | band_move_pct (N) |
|---|---|---|---|---|---|
| tt, -40 C | 0.753 | 0.724 | 0.709 | at most 0.310 | 134 (19) |
| tt, 125 C | 0.761 | 0.610 | 0.709 | at most 0.316 | 93 (19) |
| ss, -40 C | 0.563 | 0.598 | 0.422 | at most 0.310 | 42 (21) |
| ss, 125 C | 0.531 | 0.610 | 0.505 | at most 0.316 | 68 (21) |
| ff, -40 C | 0.902 | 0.884 | 0.911 | at most 0.310 | 186 (19) |
| ff, 125 C | 1.090 | 0.987 | 1.080 | at most 0.316 | 212 (19) |

Edges are in GHz. The switch moves the lower band edge by 42 % or more at every
corner and both ends, against the 20 % of the row prescaler_band_move; the
least move is at ss, -40 C and N = 21, where the N sweep also puts it (at least
30 % there with the sweep's 0.3 GHz bottom). At ff, 125 C and N = 23 R_lo's
edge reads 1.090 GHz here at 29 ps and at 14.5 ps steps, against 0.911 GHz in
the sweep's run at 25 ps: near R_lo's edge a held value that only just fails
can hold two prescaler periods longer in one run than in another. The row's
figure there lies at N = 19, far from its limit, either way.

Load select picked R_hi in every run (it passed at all three probes at N = 23
and 19), so the divider rows read R_hi:

| run | miscounts | fin_min (GHz) | fin_max (GHz) | prescaler, R_hi (mW) | prescaler, R_lo (mW) | tail unit (uA) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0 | at most 0.310 | at least 1.450 | 1.02 | 1.58 | 15.3 |
| tt, 125 C | 0 | at most 0.316 | at least 1.450 | 1.31 | 1.94 | 21.2 |
| ss, -40 C | 0 | at most 0.310 | at least 1.450 | 0.79 | 1.16 | 13.5 |
| ss, 125 C | 0 | at most 0.316 | at least 1.450 | 1.03 | 1.46 | 18.7 |
| ff, -40 C | 0 | at most 0.310 | at least 1.450 | 1.28 | 2.04 | 18.0 |
| ff, 125 C | 0 | at most 0.316 | at least 1.450 | 1.65 | 2.49 | 24.7 |

The powers are the prescaler's supply over the hold before each load's glide at
N = 23, R_hi at 1.45 GHz and R_lo at 1.7 GHz: R_lo draws 42 to 59 % more. Over
the select walk's period at N = 23 and 1.0 GHz, R_hi draws 0.73 to 1.50 mW
(prescaler_mw). The N sweep gives the edges that the bench's glides bound:
R_hi's upper edge is 1.93 GHz or more at every N and corner (least at ss,
-40 C, N = 18), so div_band_high holds with room wherever its glide stops.

Over the ten mismatch samples at tt, 27 C (`--samples 10`, commit a549270) load
select picked R_hi in every sample, with all three probes passed at N = 23 and
19. R_hi divided right to the end of every glide, so its lower edge is at most
0.605 to 0.630 GHz (the samples' glides stop at 0.55 GHz), and the prescaler
draws 0.96 to 1.08 mW at 1.0 GHz, 1.00 mW on average.

Prescaler testbench on the same extracted netlist, `signoff sim
signoff/prescaler.toml pre --corner C`: R_hi was picked at every corner and
both ends, and every pclk period was right with both loads (0 miscounts in 53
judged periods with R_hi at 1.35, 1.0 and 0.7 GHz, and 35 with R_lo at 1.7 and
1.35 GHz, at N = 23 and 19).

CPU time of the runs above (user and system time of `signoff sim`, one ngspice
thread, on a machine that other jobs shared):

| bench | runs | CPU minutes |
|---|---|---|
| div | 6 corner and temperature runs | 19.7 (6.4 tt, 7.0 ss, 6.3 ff) |
| div | 10 mismatch samples | 6.8 |
| pre | 6 corner and temperature runs | 8.4 (2.6 tt, 3.0 ss, 2.7 ff) |

The same measure gave 7.9 minutes for the earlier divider bench's two tt runs
and 0.57 minutes a mismatch sample, about 30 minutes for its 16 runs, which the
clean-clone run of commit 9e6b018 had listed as 62 wall minutes on a loaded
machine.

The halved-step reruns (`make divider-halfstep`, `doc/divider_halfstep.md`,
commit a549270) ran both benches at tt, -40 C, ss, -40 C and ff, 125 C with
every step halved (14.5 ps at most). Every row verdict and the chosen load came
out the same, and every band edge within 0.003 GHz (R_hi's bound at ss, -40 C,
N = 23; the rest within 0.0002 GHz). The two targets took 102
(sweep) and 34 (halved step) CPU minutes.

Not run: R_lo through load select (R_hi passed at every corner; the measure's
tests hold that case) and the bias block on its own. The corner crossings in
`doc/crossings.md` were run with the earlier divider bench.

## Layout

![prescaler layout](../plots/prescaler_layout.png)

The prescaler is drawn in Magic by `layout/prescaler.tcl` with the kit's own
device generators (the sky130A PCell procedures) and hand-placed wires.
`layout/cml_latch.tcl` draws one latch as a cell, `layout/cml_conv.tcl` the two
halves of the converter, and `layout/cml_lib.tcl` holds the vias, rings and
device placement they share. `make layout` writes `build/layout/prescaler.gds`
and the LVS netlists, which are built, not committed, and `make layout-plot`
redraws the plot above from the GDS with the kit's layer colours
(`layout/plot.py`). The GDS comes from

    magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc layout/prescaler.tcl

### Floorplan

Each flip-flop is a column: its master above a routing channel and its slave
below it, turned round. A, B and C stand from left to right, and the converter
is the fourth column, with the pclk half above the channel and the mc half
below. Every latch has the same stack from the channel outwards: the tail
units (L = 1 um) on one gate line, the switches, the read and latch pairs, a
substrate ring, then the loads. The transistors lie with their gates along x,
so each drain strip faces the loads and each source strip the tail, and most
of the stack is wired with straight m1 jumpers.

The tail row holds twelve units. The read tail's four sit in the middle, R_lo's
six in threes either side of them, and the latch pair's two outermost, the
plain one (MTmH, MTsH, W = 1.75 um) on the right and the switched one (MTmX,
MTsX, W = 0.75 um) on the left. The row is centred on the read and R_lo units,
so the unequal outer units leave the read switch and R_lo's switch halves on
the centre line, and the row reaches 0.5 um further right than left. It sets
the width of a latch, about 27.6 um, where the pairs of a plain latch take
about 18 um.

The left one of the latch pair's two units is the one that R_lo takes away
(MTmX, MTsX). Its switch on lo_b (MXmH, MXsH, 1 um) stands right over it, with
its lower strip on the unit's drain and its upper strip on the latch pair's
tail line. The switch is wider than the unit, so the m1 jumper between them
takes the unit's width to keep clear of the unit's gate contacts, and the
switch's gate contact sets the left side of the substrate ring (0.125 um
further out than the unit's would). In the merged master the latch pair
reaches as far out as the tail row, and the unit stands 1.33 um further out
than its neighbours' pitch would put it, so that the switch clears the clock
via of the latch pair's switch. That widens each merged master by about
0.06 um. The slaves are turned round, so their switched unit is on the right.
A master and its slave share their origin, and a column takes the width of
both together. Because the plain latch reaches further right than left, the B
column (two plain latches) is 1.0 um wider than either of its latches.
Lining the two up at one edge instead made B's master output riser clash with
a ckb riser.

The read pair sits in the middle of the latch with its gate contacts facing
each other, and its inputs come down side by side on m3 between them. The
latch pair stands outside it with its gate contacts outward, and the
cross-coupling runs on m2, m over the pairs to M3's gate and mb under them to
M4's. In the merged master of `oe_latch`, M6 stands beside M2 and M5 under M1.

The switch row has the read switch (4 um) centred under the read pair, the R_lo
switch in two halves of 2 um either side of it with their gate contacts inward,
and the latch pair's switch in two halves of 0.5 um under the latch devices.
The latch is a mirror image about its centre line except for the
cross-coupling and the read switch's gate contact.

The four load bars stand above the output bars in two pairs, R1 inside and R2
outside, with their tops level. The heads at the top form the midpoints, and
the PMOS load switch sits between the two pairs in its own n-well. The sides of
that well's tap ring carry VDD in m1 down to the R2 ends.

Every latch's transistors are inside a substrate tap ring whose side towards
the channel carries VSS in m1, each pair of load bars has a substrate ring of
its own, and every PMOS sits in an n-well ring. All of them are the kit's guard
ring drawings.

### Tails

Each latch has three tail nets, drawn so that none crosses another on the
same layer:

| net | drawn as |
|---|---|
| rm (read tail) | m1 bar over the read units, under the read switch and the inner ends of the R_lo halves |
| xm (R_lo tail) | an m1 bar over the three R_lo units on each side, the two joined on m2 at the drain contacts of the innermost units |
| hm (latch pair's tail) | m2 line over the bars, from the right outer unit (1.75 um) and R_hi's hold switch to the two switch halves |
| hmx (R_hi's extra hold unit) | m1 jumper from the left outer unit (0.75 um) up to R_hi's hold switch |

Each R_lo half stands with its lower strip on the rm bar and steps its upper
strip out past its end and down to the xm bar on its side. Note that the m2
strap of xm is what makes the two halves one switch: without it each half
feeds only its own three units, which LVS reports as a split net.

### Wiring

The channel has twelve m4 tracks at 1.0 um pitch, and each pin reaches its
track on an m3 riser. Where a master and its slave have pins at the same x,
their tracks are ordered so that the two risers never meet. No two halves of
a pair run on adjacent tracks, because their coupling counts twice on the
differential swing. ck and ckb run 1.5 um either side of the channel's middle.
The masters' clock risers come down from one side and the slaves' up from the
other, so each clock gets the same length of riser, and every flip-flop takes
its clock on the same risers (the masters read on ckb and the slaves on ck).

load_sel is static, so it runs outside the channel: the masters' R_lo gates
rise to a track 1 um above the top track and the slaves' to one 1 um below the
bottom track, two risers a latch. The two tracks are joined on m3 past the left
edge, and the lower one also takes the converter's load_sel input. VSS runs in
m1 between the two rows and nbias along each row's tail gates, and the VDD
rails and load_sel_b run along the top and bottom edges. Each latch takes
load_sel_b on two m3 risers from the rail on its own side, one to its PMOS
load switch and one to R_hi's hold switch.

| port | layer | place |
|---|---|---|
| VDD | m1 | top and bottom rails, joined on m2 at the right |
| VSS | m1 | rail between the rows |
| ck, ckb | m4 | channel tracks, left edge |
| nbias | m2 | left edge, joining both rows' tail gate lines |
| mc, load_sel | m3 | bottom edge of the converter column |
| pclk | m4 | right edge |

### Sizes

The widths are read from the schematics into one table at the top of
`layout/prescaler.tcl`. `hold_tail_w` is the width of the latch pair's plain
hold unit and `hold_hi_tail_w` that of the switched one. `hold_tail_units` and
`lo_tail_units` set how many units the latch pair's tail and R_lo's tail take,
and each must be even, since both are split over the two sides of the row. The
units stand 1.2 um apart between diffusions, which keeps their gate contacts
0.21 um apart when the widths differ. The clock vias of the latch pair's switch
keep their places whatever its width, so the top level's wiring does not move
with it.

### Checks

`signoff run signoff/prescaler.toml --only drc,lvs,pex` judges the layout, and
`signoff extract signoff/prescaler.toml prescaler` writes
`build/extracted/prescaler.spice` with capacitance only. LVS compares against
`spice/prescaler.spice` and the three cells netlisted without their estimated
wire loads (build/netlist/lvs/), because the extraction supplies the real ones.
The estimates are marked `lvs_ignore=open` in the schematics, so they stay in
the simulation netlists of `make netlist`.

| check | result |
|---|---|
| DRC, kit KLayout deck and Magic full rules | no violation |
| LVS | 122 devices (96 transistors, 26 resistors) and 8 ports match |
| area | 111.75 x 37.02 um (4138 square um) |
| wiring capacitance | 474.9 fF in all, 70.6 fF of it between VDD and VSS |

The device count is netgen's, with parallel devices counted as one. Each
latch has two more than before R_hi's hold switch went in, because its two
hold units now have drains of their own. The three checks take about 7 s of
wall time (12 s of CPU) together. The
wiring capacitance of the signal nets below was read from
`build/extracted/prescaler.spice` as the sum of the capacitors on each net,
to ground and to other nets. The last column is the part between the two
halves of the pair. The schematics estimate 2 fF on each latch output.

| pair | fF | between the halves, fF |
|---|---|---|
| A out (ap, an) | 11.8, 15.1 | 1.2 |
| B out (bp, bn) | 22.1, 23.3 | 1.9 |
| C out (cp, cn) | 20.3, 16.0 | 1.0 |
| A master out | 11.6, 13.3 | 1.4 |
| B master out | 9.6, 10.3 | 1.3 |
| C master out | 11.9, 13.2 | 1.4 |
| mcp, mcn | 4.8, 7.9 | 0.2 |
| ck, ckb | 22.4, 20.1 | 1.1 |

pclk has 2.6 fF, load_sel 36.4 fF and load_sel_b 41.9 fF, and each hmx node
0.5 fF. B's outputs are the
heaviest because they reach A, C and the converter across the whole width.
The drawing of the first cut's latches (one tail of 4 units a latch) was
72.2 um wide, and its B outputs carried 15.0 and 16.5 fF. The wider tail row
adds between two fifths and three quarters to each output's wire, and the estimate of 2 fF a side is now
well short of it. The divider and prescaler benches simulate this extracted
netlist (see Results).
