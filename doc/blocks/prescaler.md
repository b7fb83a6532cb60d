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
prescaler divides only inside R_lo's band, which starts near 1 GHz (see Results).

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

## How the load moves the band

When a latch goes from read to hold, the read tail stops and the outputs relax,
within a few RC, toward what the hold pair can keep on the load. The hold pair's
gain at the balance point (gm of a hold device times the nominal load, from
`python3 benches/dev/hold_gain.py` on the `sd_latch` netlist) sets the outcome:

| load | hold tail | hold gain gm R, six corner and temperature ends |
|---|---|---|
| R_hi (5 kohm) | 2.5 units | 1.70 to 1.99 |
| R_lo (3 kohm) | 1.75 units | 0.80 to 0.92 |

With R_hi the gain is well above one, so the hold pair regenerates the read
value and keeps it for as long as the clock holds: the latch is static and R_hi
divides right down to the bottom of the bench's glide at every corner. With R_lo
the gain is under one, so the held difference decays toward zero with a time
constant of a few hundred picoseconds on the extracted wiring. While the input
is fast the next latch reads the held value before it has fallen far. Below
some input frequency it reads too small a remainder and the prescaler misses a
state: that is R_lo's lower band edge, the dynamic behaviour of the reference's
cell. The extra read current of R_lo keeps its read gain near 2.9 on the smaller
load, which is what lets R_lo divide at all.

So the switch moves the lower edge from below the glide's 0.21 GHz (R_hi) to
R_lo's edge near 0.8 to 1.4 GHz (see Results), and load select picks R_hi at
every corner, since R_hi passes all three of its tests everywhere. R_hi is also
the lower-power load.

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
for the TDC input. The tap is a source with 80 ps edges behind 500 ohm.

1. Load select, by the logic's rule: N = 23 at 0.65, 1.0 and 1.45 GHz, R_hi first.
   The deck keeps R_hi if it divides by 23 at all three, else tries R_lo. The
   deck's own check only picks the load for the later runs; `meas/divider.py`
   judges the same runs again and refuses a run whose load disagrees with the rule.
   The reset before these runs is shorter than a pclk period at 0.65 GHz, so the
   first period is start-up and is not judged; two later periods or more must
   be 23 input cycles.
2. Counts: at 0.7, 1.0 and 1.35 GHz, one run each walks N from 16 to 24 with a
   reset at each step. The first output period after a reset is the counter's
   start-up and is not judged; every later whole period must be N input cycles.
   The reset lasts three input cycles, shorter than the four pclk edges that
   clear the counter, so a step may start from any count; the counter rejoins
   its cycle within two pclk periods, well inside the unjudged first period.

In both, div_clk must keep its pace to the end of each window: an edge that
should have come, N input cycles after the last one and more than half a cycle
before the window ends, counts as one more miscount, so a divider that stops
part-way fails.
3. Band edges of both loads: N = 23 from inside the load's band (R_hi at
   1.0 GHz, R_lo at 1.7 GHz, because R_lo's lower edge lies near or above
   1.0 GHz at tt and ff), held there past the first div_clk edge (34 ns), then
   gliding down to 0.2 GHz and, in a second run, up to 2.5 GHz, at 10 % of
   frequency a prescaler period, as the model bench glides. Each load has its
   own pair of glides, whichever load select picked. The range ends at the first
   pclk period that is not 4 or 5 input cycles or does not follow mc. The
   downward glides keep the steps of their start all the way down (50 ps for
   R_hi, 29 ps for R_lo), because coarser steps moved R_lo's lower edge (see the
   failure note on the glide step).

Every period is counted from the input edge that started it, found from the lag
of the first output edge. The divider's delay can sit within a few picoseconds
of a whole input period and drift across it, which plain counting between
output edges reads as a period one cycle long (see the failure note on the lag
count).

The rows read the selected load: miscounts, fin_min_ghz and fin_max_ghz keep
their meaning. For each load the bench prints rhi_fmin_ghz, rhi_fmax_ghz,
rlo_fmin_ghz and rlo_fmax_ghz, and band_move_pct = 100 (rlo_fmin / rhi_fmin - 1),
the row prescaler_band_move. An edge that lies past a glide's end prints as the
glide's last right period, with rhi_fmin_past_glide (and so on) set to 1 and a
note line, so the figure is a bound: R_hi's lower edge, printed near 0.21 GHz, is
at or below that, and band_move_pct computed from it is smaller than the true
move. The measurement fails (exits non-zero) when a glide has no right period,
when a glide does not start where its plan line says or stops short of its end,
or when a figure is not finite.

A mismatch sample is judged only on the lower band edge of the selected load
(the row div_band_low_mismatch), so it runs load select and that load's
downward glide, which stops at 0.35 GHz, half the row's limit, and leaves out
the counts and every other glide. The deck reads the kit's MC_MM_SWITCH to know
that it is running a sample.

When no load passes load select, the bench prints miscounts = 1000,
fin_min_ghz = 99 and fin_max_ghz = 0, so every divider row fails. It also prints
the prescaler's supply power with the selected load over the second half of the
1.0 GHz load-select run (prescaler_mw), each load's power over the hold of its
upward glide (rhi_prescaler_mw, rlo_prescaler_mw), and the current of one tail
unit on nbias (bias_ua).

## Prescaler testbench

`benches/pre.sp` is the bench of `signoff/prescaler.toml` (row prescaler_counts):
the extracted prescaler alone, driven by the tap buffer's schematic and loaded
by the P/S counter's schematic, with the bias, control bits through kit buffers
and the same tap source as the divider bench. It runs load select by the same
rule (N = 23 at 0.65, 1.0 and 1.45 GHz, R_hi first), then, with the load picked,
200 input cycles at N = 23 at each of 0.7, 1.0 and 1.35 GHz. From the first
div_clk edge on, every pclk period must last 5 input cycles where mc is 1 at its
starting edge and 4 where it is 0, so both moduli are judged in each run (24
periods of 5 and 16 of 4 in eight divider periods). A pclk that stops part-way
counts the periods it missed. `meas/prescaler.py` prints miscounts, the three
runs' own counts and the number of periods judged, and fails a run with fewer
than 30 judged periods.

## Results

Divider testbench on the extracted prescaler (capacitance only) with the tap
buffer, counters and bias on their schematics, run with `signoff sim
signoff/pll.toml div --corner C -j 2 --samples 0` at both temperature ends.
ss is 1.71 V with high resistors and capacitors, ff 1.89 V with low ones. A
figure written "at most" or "at least" lies past its glide and is the glide's
last right period, a bound: R_hi divides down to the glide's bottom everywhere,
and most tops reach past the last period that the bench judges, about 2.1 to
2.3 GHz, because it stops judging a dozen input cycles before the glide's
2.5 GHz end.

| run | R_hi lower (GHz) | R_hi upper (GHz) | R_lo lower (GHz) | R_lo upper (GHz) | band_move_pct |
|---|---|---|---|---|---|
| tt, -40 C | at most 0.214 | at least 2.270 | 0.731 | at least 2.303 | 241 |
| tt, 125 C | at most 0.216 | at least 2.270 | 0.738 | at least 2.280 | 241 |
| ss, -40 C | at most 0.214 | at least 2.075 | 0.552 | 2.126 | 158 |
| ss, 125 C | at most 0.216 | 2.054 | 0.564 | at least 2.303 | 160 |
| ff, -40 C | at most 0.230 | at least 2.316 | 0.967 | at least 2.257 | 321 |
| ff, 125 C | at most 0.214 | at least 2.316 | 0.967 | at least 2.258 | 351 |

The switch moves the lower band edge by 158 % or more at every corner and
both ends, against the 20 % of the row `prescaler_band_move`. R_lo's top lies
above R_hi's at ss, 125 C (at least 2.303 against 2.054 GHz). Everywhere else at
least one of the two tops lies past the glide, so the bench does not order them.
Load select picked R_hi in every run (all three tests passed), so the divider
rows read R_hi:

| run | miscounts | fin_min (GHz) | fin_max (GHz) | prescaler, R_hi (mW) | prescaler, R_lo (mW) | tail unit (uA) |
|---|---|---|---|---|---|---|
| tt, -40 C | 0 | at most 0.214 | at least 2.270 | 0.95 | 1.60 | 15.4 |
| tt, 125 C | 0 | at most 0.216 | at least 2.270 | 1.24 | 1.94 | 21.2 |
| ss, -40 C | 0 | at most 0.214 | at least 2.075 | 0.75 | 1.17 | 13.5 |
| ss, 125 C | 0 | at most 0.216 | 2.054 | 0.99 | 1.47 | 18.7 |
| ff, -40 C | 0 | at most 0.230 | at least 2.316 | 1.18 | 2.06 | 18.0 |
| ff, 125 C | 0 | at most 0.214 | at least 2.316 | 1.55 | 2.51 | 24.7 |

The R_hi power is the supply of the 1.0 GHz load-select run and the R_lo power
that of the hold before R_lo's upward glide, at 1.7 GHz. The first cut (static
latches, one tail of 4 units a latch, schematic) drew 0.91 and 1.24 mW at tt,
-40 and 125 C; the drawn prescaler with R_hi draws 0.95 and 1.24 mW. Over the ten
mismatch samples at tt, 27 C (`--samples 10`, clean-clone run of commit 9e6b018)
load select picked R_hi in every sample, R_hi's lower edge lies at most 0.371 to
0.402 GHz (the samples' glide stops at 0.35 GHz), and the prescaler draws 1.01
to 1.13 mW, 1.05 mW on average; the first cut drew 0.97 to 1.12 mW over its
samples.

A corner run of the divider bench takes 6.5 to 9 minutes of CPU on the extracted
prescaler and a mismatch sample about 1.5; the 16 runs took 62 minutes in the
clean-clone run.

Prescaler testbench on the same extracted netlist, `signoff sim
signoff/prescaler.toml pre --corner C`: R_hi was picked at every corner and
both ends, and every pclk period was right (0 miscounts in 120 to 125 judged
periods a run, /4 and /5 at 0.7, 1.0 and 1.35 GHz).

Not run: R_lo in load select (R_hi passed at every corner) and the bias block
on its own. The corner crossings are in `doc/crossings.md`.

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
well short of it. The extracted netlist has not been simulated here. The bench
`pre` and the divider bench on the layout are not run yet.
