# Prescaler and divider bias

The prescaler divides the ring's tap clock by 4 (mc = 0) or 5 (mc = 1) and hands
pclk to the P/S counters. It is built from three super-dynamic read/latch
flip-flops clocked at the input rate, in the manner of the reference divider
("Design of a variable integer-N frequency divider for RF PLLs using super-dynamic
circuits", section III): each latch has a read pair and a narrower cross-coupled
latch pair, read to latch width 1.2:1, with res_high_po loads whose value can be
switched to move the cell's band. A beta multiplier (`bias_bm`) sets every tail.

## Operation

The three flip-flops A, B and C all load on the rising edge of ck:

| flip-flop | cell | next state | role |
|---|---|---|---|
| A | `oe_latch` | not (B or C) | operation stage |
| B | `sd_latch` | A | with A, the divide-by-4 loop |
| C | `oe_latch` | B and mc | odd/even stage |

With mc = 0, C stays 0 and A, B run as a two-stage twisted ring: ABC goes
000, 100, 110, 010 and back, four input cycles. With mc = 1, C copies B one
cycle late and adds the state 001: 000, 100, 110, 011, 001, five cycles. Every
one of the eight states reaches the running cycle within two input cycles, so
the prescaler needs no reset.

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
(transparent while ck is high). Each latch is a read pair (W = 2 um, L = 0.15 um)
and a latch pair (W = 1.67 um) on one tail of 4 units (about 72 uA at tt). The
clock comes rail to rail from the tap buffer, so the two steering switches give
the whole tail to the read pair while the latch is transparent and to the latch
pair while it holds. The narrow latch pair keeps its load on the read pair small,
as in the reference cell, and its loop gain with the selected load (gm times R)
decides how long a held value lasts.

Every latch has a tail of its own. A first cut shared one tail between the two
latches of a flip-flop (master read with slave latch, master latch with slave
read), which saved three transistors a flip-flop but let another latch's inputs
starve the holding pair during a clock edge; it failed under mismatch (see the
failure note on the shared tail).

In the operation and odd/even stages the master's read pair is a merged gate:
two parallel devices (x, y) pull the true output low (NOR) and a series pair of
twice the width pulls the other output low (NAND of the complements), so the
stage reads not (x or y) with no extra level. C uses it with x = not B and
y = not mc, which gives B and mc.

Each output has R1 = 3.0 kohm next to the drain and R2 = 2.0 kohm to VDD
(res_high_po, W = 0.69 um). A PMOS switch (W = 3 um), driven by the inverse of
load_sel, ties the two R1/R2 midpoints of a latch together. Open, each side sees
R_hi = 5 kohm; closed, the midpoints are a virtual ground for the difference and
each side sees R_lo = 3 kohm, while the common-mode level stays the same.

## How the load moves the band

The load sets the swing, the tail current times R (about 0.36 V with R_hi and
0.22 V with R_lo at tt), and with it the RC of each output and the loop gain of
the holding pair. In this cell the holding pair always gets its latch's whole
tail, so with either load it regenerates a held value, and R_hi divides right
from the bottom of the bench's glide (0.5 GHz) at every corner (see Results).
So load select picks R_hi at every corner run here, and R_lo remains the
fallback that the logic's rule expects. Both loads draw the same tail current,
since the tails come from nbias, so R_hi is not the lower-power load in this
design.

The lower band edge that the reference describes, and that the switch is there
to move, showed only in the shared-tail first cut, where the holding pair had
45 % of the tail or less. The figures of that cut, and of R_lo forced by hand
in copies of the bench, came from runs that were not kept and are superseded.

## Sizes and why

| device | size | reason |
|---|---|---|
| read pair | 2 / 0.15 um | steers the whole tail with the R_lo swing |
| latch pair | 1.67 / 0.15 um | read to latch 1.2:1 |
| NAND pair of the merged gate | 4 / 0.15 um each | the series pair conducts like one read device |
| clock switches | 2 / 0.15 um | small drop at the full tail current |
| tail | 1 / 1, mult 4 | 4 units of nbias a latch, same L as the bias diode |
| load switch | PMOS 3 / 0.15 um | on-resistance well under R2 |
| mc to CML | pair 1 / 0.15, 4.3 kohm, 4 units | 0.35 V swing, like the flip-flop outputs |
| pclk converter | pair 2 / 0.15, PMOS mirror 6 / 0.15, 4 units | output swings 0.5 to 1.8 V; the inverter after it trips near 1.2 V |
| bias core | 10 / 0.5 (M1), 10 / 0.5 mult 8 (M2), 3 kohm | moderate inversion, where the current depends least on mobility |
| bias output | PMOS 4.7 / 1 into an NMOS 1 / 1 diode | 0.6 of the core current, the unit that the tails copy |
| start-up | PMOS 0.42 / 8 pull-up, NMOS 1 / 1 and 0.42 / 1 | pulls pbias low until nbias rises |

Device count: 66 transistors and 26 resistors in the prescaler (A 18, B 16,
C 18, converter 14) and 9 transistors and one resistor in the bias, 75 in all.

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
3. Band edges: N = 23 from 1.0 GHz, gliding up to 2.2 GHz and down to 0.5 GHz at
   3 % of frequency a prescaler period. The range ends at the first pclk period
   that is not 4 or 5 input cycles or breaks the repeating pattern of the counter.
   An edge beyond the glide prints as the glide's last period.

A mismatch sample is judged only on the lower band edge (the row
div_band_low_mismatch), so it runs load select and the downward glide and
leaves out the counts and the upward glide. The deck reads the kit's
MC_MM_SWITCH to know that it is running a sample.

When no load passes load select, the bench prints miscounts = 1000,
fin_min_ghz = 99 and fin_max_ghz = 0, so every divider row fails. It also prints
the per-load figures (rhi_..., rlo_...), the prescaler's supply power and the
current of one tail unit on nbias (bias_ua).

## Results

Divider testbench on the schematics with estimated wire loads, run with
`signoff sim signoff/pll.toml div --corner C --at temp=-40,125` for the corners
and `signoff sim signoff/pll.toml div --corner tt --samples 10` for the mismatch
samples. ss is 1.71 V with high resistors and capacitors, ff 1.89 V with low
ones. A lower edge near 0.51 GHz is the bottom of the glide (0.5 GHz) and an
upper edge near 2.13 GHz its top (2.2 GHz), so the band reaches past them. The
tail unit is the current of one W=1 L=1 device on nbias.

| run | load | miscounts | fin_min (GHz) | fin_max (GHz) | prescaler (mW) | tail unit (uA) |
|---|---|---|---|---|---|---|
| tt, -40 C | R_hi | 0 | 0.511 | 2.066 | 0.91 | 15.4 |
| tt, 125 C | R_hi | 0 | 0.509 | 2.130 | 1.24 | 21.2 |
| ss, -40 C | R_hi | 0 | 0.511 | 1.661 | 0.74 | 13.5 |
| ss, 125 C | R_hi | 0 | 0.514 | 2.123 | 1.00 | 18.7 |
| ff, -40 C | R_hi | 0 | 0.511 | 2.136 | 1.14 | 18.0 |
| ff, 125 C | R_hi | 0 | 0.509 | 2.130 | 1.56 | 24.7 |
| tt, 27 C, 10 mismatch samples | R_hi in all | not run | 0.511 to 0.520 | not run | 0.97 to 1.12 | 16.2 to 19.0 |

A full run takes about 4.5 minutes of CPU and a mismatch sample about 1 minute.
The figures of sample 2 come from the measurement run again on the same
waveforms after the load-select fix in the failure note on the start-up period.

R_hi passed load select (N = 23 at 0.65, 1.0 and 1.45 GHz) in every run, so the
bench did not run R_lo. The corner crossings are in `doc/crossings.md`. Not run:
the extracted layout (the prescaler is not drawn yet), R_lo at any corner, and
the bias block on its own (its earlier hand runs were not kept and are
superseded).
