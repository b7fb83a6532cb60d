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
weakness of this flop. These sizes keep it small enough not to reach q, and
the divider bench would count a spurious div_clk pulse as a miscount. The held nodes are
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

A change that lands while the counter is in 0010, the last state before
div_clk rises, leaves no in-between period. mc is 0 there whatever S is, and
j1's next value, the only place where P acts, is still to be taken on the next
pclk edge, so the period before runs its old N and the next one its new N. The
divider bench's walks change N there (see the prescaler note).

| port | direction | meaning |
|---|---|---|
| pclk | in | prescaler output, 130..363 MHz |
| p2 p1 p0 | in | P = 4..6, binary (p2 unused) |
| s1 s0 | in | S = 0..3, binary |
| rst | in | active high, synchronous, at least four pclk edges |
| mc | out | 1 = the prescaler divides by 5 in this pclk cycle |
| div_clk | out | high for one pclk period every P pclk cycles |

### Timing

mc comes from a gate, not a flop, and the counter changes it just after a
pclk rising edge. It must settle within one pclk period, 2.94 ns at 340 MHz.
Because it is a gate, mc may move briefly right after the pclk edge when two
of its inputs change together (for example div falling and j2 rising at
N = 19).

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
unused states, so it needs no reset and counts from the first edge.

The caldiv bench (`benches/caldiv.sp`) sweeps a source from 0.2 to 2.4 GHz
(nine frequencies, 66 input cycles each, 50 steps a cycle) at both
temperature ends. ck comes from a pulse source with 80 ps edges through
500 ohm and the tap buffer, with 23 fF on ck and on ckb for the prescaler's
clock inputs (estimate) and 10 fF on fclk for the route to the logic.
`meas/caldiv.py` skips the first fclk period, which is start-up, and then
expects an fclk edge every 8 input cycles up to the end of the run, so a
divider that stops part-way counts every period it missed.

The row asks for right counts from 0.2 GHz to the fastest band at the
corner. The measurement refuses a sweep that starts above 0.2 GHz or stops
below 2.4 GHz, and the DCO bench prints the fastest band as a share of
2.4 GHz (`dco.f_highest_over_caldiv_top`), which must stay below 1 at every
corner for the sweep to cover it (see the DCO note).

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

## Measured

The caldiv figures are from the schematics of `tspc_dff` and `tapbuf`, with
`signoff sim signoff/pll.toml caldiv --corner C --at temp=-40,125` and the
sweep and measurement described above. Each run takes about 0.45 minutes of
CPU. Periods judged are fewer at ss because the last fclk edge falls after
the last input edge.

| corner | temperature | miscounts | periods judged |
|---|---|---|---|
| tt 1.8 V | -40 C, 125 C | 0, 0 | 63, 63 |
| ss 1.71 V | -40 C, 125 C | 0, 0 | 61, 61 |
| ff 1.89 V | -40 C, 125 C | 0, 0 | 63, 63 |

pscount has no bench of its own. The divider bench covers it behind the
prescaler at every corner and both temperature ends, one period at every N
from 16 to 24 at 0.7, 1.0 and 1.35 GHz, each N entered from its neighbour in
state 0010 (see the prescaler note), and the corner crossings are in
`doc/crossings.md`.

### Superseded

The following figures came from hand decks of an earlier netlist that were not
kept, so no committed bench reproduces them. They are superseded and no longer
quoted: the caldiv ck-to-fclk delay and fclk edges, the caldiv margin at
4.5 GHz, the pscount timing table (pclk to div_clk and to mc), the pscount
hand-deck runs over the twelve P, S pairs at 130 and 363 MHz, and the power
of both blocks (0.085 and 0.035 mW against plans of 0.3 and 0.6 mW). What the
timing section above says about mc and div_clk is the design intent that
those runs checked.

Not run: either block with mismatch.
