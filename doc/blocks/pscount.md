# P/S counters and calibration divider

The P and S counters (`pscount`) follow the 4/5 prescaler and close the
divider, N = 4P + S. The static /8 (`caldiv`) counts the ring for band search
and fine calibration and clocks the logic's fast domain. Both are built from
one flip-flop cell, `tspc_dff`, and the counters' logic sits in one gate cell,
`cnt_gate`.

## Flip-flop

`tspc_dff` is a positive-edge true single-phase clock flop of nine
transistors (p-latch, precharged n stage, n-latch) with a static inverter on
its output. All devices are L = 0.15 um.

| port | direction | meaning |
|---|---|---|
| ck | in | clock, rising edge |
| d | in | data |
| q | out | d after the edge, static inverter (drives the next stage) |
| qb | out | inverse of q, the stage-3 node itself (held, not driven, while ck is low) |
| VDD, VSS | supply | |

| stage | devices, W in um | why |
|---|---|---|
| p-latch | d pmos 1.0, ck pmos 1.0, d nmos 0.5 | the clock pmos sits next to node a, so a rising d while ck is high can't share charge onto a |
| precharge | ck pmos 0.8, a nmos 1.0, ck nmos 1.0 | node b must fall before stage 3 pulls qb down |
| n-latch | b pmos 1.5, ck nmos 0.65, b nmos 0.65 | a weak stack keeps the dip of a qb that stays high small |
| output | pmos 1.5, nmos 0.75 | q drives the 10 fF start input of the TDC |

The dip on qb when the flop samples a 0 while qb is already high is the usual
weakness of this flop. With these sizes it does not reach q: div_clk stays
below 25 mV between its pulses in every hand run below. The held nodes are
"static enough" for the slowest clocks here (25 MHz on the last caldiv stage,
130 MHz on the counters), because they leak for at most half a period.

## pscount

Three flops j1, j2, j3 form a shift register, and a fourth flop gives div_clk
straight from its q, so div_clk is retimed by pclk. The next state of j1 comes
from one complex gate in `cnt_gate`:

```
j1  <- not(rst + j2 + (j3 + div)(p1 + j3 p0))
j2  <- j1,  j3 <- j2
div <- not(j2) j3
mc  =  s1 j2 + s0 div
```

With p1 p0 = 00 the counter has 4 states, with 01 it has 5 and with 10 it has
6 (p2 is 1 for every legal P and is not used). The states (j1 j2 j3 div), from
the state in which div_clk is high:

| P | states |
|---|---|
| 4 | 1001, 1100, 0110, 0010 |
| 5 | 0001, 1000, 1100, 0110, 0010 |
| 6 | 0001, 0000, 1000, 1100, 0110, 0010 |

j2 is high in exactly two states and div in exactly one, for every P, so
s1 adds two divide-by-5 cycles and s0 adds one: mc is high S of every P pclk
cycles. For example, N = 19 (P = 4, S = 3) keeps mc high in 1001, 1100 and
0110 and low in 0010.

Every one of the 16 states rejoins the count within two pclk cycles at each
P, so P and S may change while the counter runs (the period in which they
change has an in-between length) and a loose `.ic` preset can't trap it. rst forces j1 low, so four pclk edges with rst high leave the
counter in 0000. The reset is synchronous and needs pclk running.

| port | direction | meaning |
|---|---|---|
| pclk | in | prescaler output, 130..363 MHz |
| p2 p1 p0 | in | P = 4..6, binary (p2 unused) |
| s1 s0 | in | S = 0..3, binary |
| rst | in | active high, synchronous, at least four pclk edges |
| mc | out | 1 = the prescaler divides by 5 in this pclk cycle |
| div_clk | out | high for one pclk period every P pclk cycles |

### Timing

| figure | tt 27 C | ss -40 C | ss 125 C | ff -40 C | ff 125 C | ff 1.71 V 125 C |
|---|---|---|---|---|---|---|
| pclk rise to div_clk rise (50 %) | 165..168 ps | 222..225 ps | 212..214 ps | 133..136 ps | 134..136 ps | 156..158 ps |
| pclk rise to mc settled (50 %), worst | 347 ps | 469 ps | 484 ps | 270 ps | 280 ps | 323 ps |

Delays are from pclk at the output of the kit buffer that drives it, with
10 fF on div_clk and 5 fF on mc, at 363 MHz (ff 125 C at 130 MHz). mc
settles inside 0.5 ns, against 2.94 ns of a pclk period at 340 MHz. mc comes from a gate, not a flop, so it may move
briefly right after the pclk edge when two of its inputs change together (for
example div falling and j2 rising at N = 19). No such dip reached the 50 %
level in any run, and mc is flat from 0.2 ns after its edges.

After rst falls, the first pclk edge that samples it low is edge 1, and
div_clk rises one clock-to-q delay after edge 5 at every P. From then on it
rises every P edges. rst comes from the reference domain and is asynchronous
to pclk, so a fall inside the setup window of an edge may start the count one
edge later.

For `.ic` presets in the loop deck the state is on `q1`, `q2`, `q3` and
`div_clk` inside the instance (the flops' internal nodes are `a`, `b`, `qb`).

## caldiv

Three toggle flops in ripple (d tied to qb), each clocked by the static q of
the one before. fclk is the q of the last flop. A ripple counter has no
unused states, so it needs no reset and counts from the first edge. The
ck-to-fclk delay is 0.34..0.55 ns, and fclk edges are 130..190 ps rising and
65..125 ps falling (10..90 %) into 10 fF.

The caldiv bench sweeps 0.2 to 2.4 GHz (nine frequencies, 66 input cycles
each, 50 steps a cycle) at both temperature ends, and judges every fclk
period after the first. 2.4 GHz is the top of the ring's range at the fast
corner and is used at every corner until the DCO bench gives each corner's
fastest band (the top band reaches about 1.3 GHz at ss 125 C). ck comes from
a pulse source with 80 ps edges through 500 ohm and the tap buffer, with
23 fF on ck and on ckb for the prescaler's clock inputs (estimate) and 10 fF
on fclk for the route to the logic.

A short hand run of the divider alone (two kit inverters on ck, two output
periods) still divided by 8 at 4.5 GHz at ss, -40 and 125 C, so the first
flop has close to 2x of margin at the top of the sweep.

## Transistors

| cell or block | transistors |
|---|---|
| tspc_dff | 11 |
| cnt_gate | 28 (j1 gate 14, div decode 4, mc gate and driver 10) |
| pscount | 72 |
| caldiv | 33 |

pscount is above the 60 of its plan. Three flops can't count six states with
one of them flagged by a single bit, so a retimed div_clk needs four, and each
flop carries its output inverter (44 transistors). The gates were chosen by
searching small series-parallel gates for the cheapest self-correcting set,
and the flops' two output senses keep them at 28.

## Power

At tt 27 C, from separate supplies in a hand run: caldiv takes 0.085 mW at
1.2 GHz (10 fF on fclk), and pscount takes 0.035 mW at 300 MHz pclk with
P = 6, S = 0 (10 fF on div_clk, 5 fF on mc). The plan allows 0.3 and 0.6 mW.

## Measured

The caldiv figures come from the caldiv bench through `signoff sim`, on the
schematics of `tspc_dff` and `tapbuf`. The pscount figures come from a hand
deck run with ngspice and the kit's combined models: pclk from a pulse source
with 80 ps edges through 100 ohm and a kit `buf_2`, p, s and rst through kit
`buf_2` cells, 10 fF on div_clk and 5 fF on mc, rst released after ten pclk
periods. Each of its runs covers all twelve P, S pairs (P = 4..6, S = 0..3)
and checks that div_clk rises every P pclk edges and is high for one period,
that mc is high in exactly S pclk cycles of each period, and after which pclk edge the first
div_clk rises. That hand deck and its checker were not kept in the repository, so
those rows can't be rerun from it; the divider bench covers pscount behind the
prescaler at every corner and both temperature ends.

| run | corner, temperature | what | result |
|---|---|---|---|
| caldiv bench | tt, -40 and 125 C | 0.2..2.4 GHz | miscounts 0 (63 periods judged at each end) |
| caldiv bench | ss, -40 and 125 C | same | miscounts 0 (61, 61) |
| caldiv bench | ff, -40 and 125 C | same | miscounts 0 (63, 63) |
| caldiv bench, `--at vdd=1.71` | ff, 125 C | fast and hot at low supply | miscounts 0 (63) |
| pscount hand deck, 363 MHz | tt, 27 C | 12 P, S pairs | all right, first div_clk after edge 5 |
| pscount hand deck, 363 MHz | ss, -40 C | 12 P, S pairs | all right |
| pscount hand deck, 363 MHz | ss, 125 C | 12 P, S pairs | all right |
| pscount hand deck, 363 MHz | ff, -40 C | 12 P, S pairs | all right |
| pscount hand deck, 363 MHz | ff 1.71 V, 125 C | 12 P, S pairs, fast and hot at low supply | all right |
| pscount hand deck, 130 MHz | ss, -40 C | P = 4, 6 with S = 1, 3 | all right |
| pscount hand deck, 130 MHz | ss, 125 C | P = 4, 6 with S = 1, 3 | all right |
| pscount hand deck, 130 MHz | ff 1.89 V, 125 C | P = 4, 6 with S = 1, 3 | all right |
| pscount hand deck, no reset | tt, 27 C | P = 4, 6, 5, 4 changed on the fly, S = 3 | right from the first period after each change |

Every pscount run put the first div_clk after edge 5 and kept div_clk under
25 mV between pulses. The divider bench (tt, 27 C, schematic, run into its own
folder) divided right at every N from 16 to 24 at 0.7, 1.0 and 1.35 GHz with
this pscount behind the prescaler.

Not run yet: either block with mismatch, and pscount at 130 MHz at tt and at
ff -40 C.
