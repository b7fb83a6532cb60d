# TDC and reference buffer

The TDC measures the time from the reference edge (stop, from the reference buffer) to
the divider edge (start, div_clk) in steps of one inverter delay D, over plus or minus
eight steps. A line of 16 inverters carries the start edge. Sixteen sampling
StrongARM flops freeze the line's taps at the instant when the stop edge has come
through a replica of half the line, so that zero error reads mid-code. An arbiter of
two kit flip-flops gives the sign of the error for any error within half a reference
period, and the loop uses it when the code is saturated.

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

**Line.** The start port drives one buffer stage (with a dummy inverter on its output,
which trims the mid-code) and then 16 `tdc_inv` stages. Taps n0..n15 alternate in
polarity: n0 falls on a rising start.

**Flops (`tdc_sa`, 17 transistors).** Two LVT switches feed the tap and the comparison
level vref to a PMOS-input StrongARM. When track falls, the switches open and hold both
voltages; two stages later fire falls and the StrongARM decides on the held values.
A latch of two cross-coupled inverters, set and reset by pull-downs, keeps the result
while fire is high and the StrongARM is reset. The tap always enters the same input,
and odd (rising) taps use q while even (falling) taps use qb.

We arrived at this after three versions failed (see the design failures): comparing
adjacent taps lost every other step at low common mode, comparing taps with vref
without sampling gave bubbles, and NMOS-input flops behind switches never decided. The
sampling switches make the decision independent of how the tap moves after the
sampling instant, and the PMOS pair suits the low levels that the switches' charge
kick leaves. The ref-side switch is a little wider than the tap-side one, because the
kick on the shared vref is otherwise smaller than on a tap, which shifts the
comparison level and makes rising and falling taps alternate in code width.

**vref.** One `tdc_inv` with input and output joined sits at its own switching point,
0.80 V at tt, which is where the line's stages hand over. It draws 46 uA at tt.

**Stop path.** The stop port drives eight replica stages r1..r8. Eight parallel
`tdc_inv` off r6 drive track (32 switch gates), and two off r8 drive fire. Nothing else
loads r1..r6, because their delay sets the sampling instant.

**Arbiter (`tdc_arb`).** Flop x1 (dfrtp_1, D tied high) is clocked by start. It is
held clear while stop and r8 are both high, which is from just after the reference
edge to the reference's falling edge half a period later. So at the next reference
edge x1 holds 1 exactly when a divider edge came in the half period before that edge.
Flop x3 (dfxtp_1) samples x1 on r8, and an inverter gives late. The clear waits for
r8, the delay in the reset path, so x3 has sampled before x1 is cleared. Because x1
holds the divider edge itself, a divider pulse that has already ended (a lead of
3.5 ns with a 3.33 ns pulse) still reads early, while the code there shows the pulse's
falling edge in the line. The arbiter hangs on r8 rather than r6: the flip-flops'
clock pins load their net by an amount that depends on their state, and on r6 that
moved the sampling instant by a few ps near zero error. Late flips at about +150 ps (5 D at tt, 3.6 D at ss),
inside the range where the code still tells the sign.

**Reference buffer (`refbuf`).** A six-transistor Schmitt trigger (trip points 1.2 V
rising and 0.5 V falling at tt) and an inverter (4/2 um) that drives the TDC's stop
input and the logic's clock root.

## Timing

The taps are sampled when track falls, about 0.3 ns after the rising edge of stop at
tt (8 D of replica and the track drivers). The settling times below are from the same
edge, measured in the bench's pre-run with decisive inputs (every bit and late change).

| output settled | ss | tt | ff |
|---|---|---|---|
| q | 1.47 ns | 1.05 ns | 0.77 ns |
| late | 0.80 ns | 0.61 ns | 0.49 ns |

The flops take 0.6 to 0.8 ns from fire to a settled q because the held levels leave
the PMOS pair little overdrive on the tap side. This is well inside the 10 ns to the
capture edge. A decision on a tap that is exactly at vref takes longer, and such a
flop can be late, never wrong by more than one step.

## Sizes

| device | size (um) | why |
|---|---|---|
| `tdc_inv` pfet | 2.4/0.15 | equal edges with the LVT nfet |
| `tdc_inv` nfet_01v8_lvt | 1.2/0.15 | D near 30 ps at tt with a tap and a flop switch as load |
| flop tap switch, LVT | 0.42/0.15 | smallest kick and load on the tap |
| flop ref switch, LVT | 0.46/0.15 | kick matched to the tap side |
| StrongARM tail, pfet | 2/0.15 | |
| input pair, pfet | 0.42/0.15 | a larger pair held more charge and widened the alternation |
| latch pairs | 0.84 p, 0.42 n | |
| latch set, reset | 0.84 against 0.42 | overpower the latch PMOS |
| refbuf input stacks | 2 p, 1 n | |
| refbuf output | 4 p, 2 n | drives stop and the logic's clock root |

D is 30 ps at tt against the plan's 28 ps. Standard-threshold PMOS limit an inverter
with a tap load to about 30 ps here; the plan's range of 20 to 45 ps over PVT and
plus or minus 160 ps at ff are met (table below).

## Transistor count

| part | cells | transistors |
|---|---|---|
| start buffer and trim load | 2 tdc_inv | 4 |
| line | 16 tdc_inv | 32 |
| stop replica | 8 tdc_inv | 16 |
| track and fire drivers | 10 tdc_inv | 20 |
| vref | 1 tdc_inv | 2 |
| flops | 16 tdc_sa | 272 |
| arbiter | dfrtp_1, dfxtp_1, nand2_1, inv_1 | 58 |
| TDC total | | 404 |
| reference buffer | refbuf | 8 |

## Testbench

`benches/tdc.sp` drives the reference buffer from a 50 MHz pulse source (100 ps edges)
through 50 ohm into a 1 pF pad, and start from a pulse source behind 100 ohm through a
kit buf_2, which stands in for the counter's output stage (3.33 ns pulse). Each q and
late carries 4 fF for a logic flop input and its route, and ref_clk 20 fF for the
logic's clock root behind its bridge. A pre-run measures D and the settling times.
Five sweeps follow, each with a divider source whose period differs from the
reference's by a fixed amount, so that every reference edge sees the next phase error:
the code sweep in steps of D/8 over plus or minus 8.5 D and D/4 out to 12.5 D (three
runs), ten arbiter points from -9.5 to +9.5 ns, and leads of 3.4 to 3.7 ns just past
the divider pulse. q and late are read 0.5 ns before the next reference edge. `meas/tdc.py` turns the sweep into the figures:
each bit's threshold, the step D as the mean spacing, the offset as the mean
threshold in steps, DNL from the 15 inner code widths, code errors (a code that rises
with the error, a non-thermometer pattern, or a code other than plus or minus 8 beyond
eight steps from mid-code; a bit that flickers within a quarter step of its own
threshold is decision noise of a few ps in these simulations and does not count), and
arbiter errors (late against the sign of the error beyond eight steps, or against the
saturated code inside them). With eight points a
step the code widths, and so the DNL, are read to about an eighth of a step; four
points a step left a quarter-step error, as large as half the DNL limit.

## Measured

Schematic with estimated wire loads, `signoff sim signoff/pll.toml tdc`, no mismatch
unless stated.

| run | offset (LSB) | code errors | DNL (LSB) | arbiter errors | D (ps) |
|---|---|---|---|---|---|
| tt, 1.8 V, 27 C | 0.06 | 0 | 0.13 | 0 | 30.4 |
| ss, 1.71 V, 125 C | -0.35 | 0 | 0.38 | 0 | 39.4 |
| ff, 1.89 V, -40 C | 0.18 | 0 | 0.25 | 0 | 24.2 |
| tt, mismatch, 10 samples | -0.09 to 0.12 | 0 | 0.13 to 0.63 | 0 | 29.8 to 31.1 |

The limits are the specification's: offset within plus or minus 1 LSB, no code
errors, DNL under mismatch at most 0.5 LSB, and no arbiter errors. Every row is met
except the DNL under mismatch: sample 4 reads 0.63 LSB, the other nine 0.13 to 0.38.
The runs are `signoff sim signoff/pll.toml tdc --corner CORNER --samples 0` for the
corners and `--corner tt --samples 10` for mismatch; one run takes 6.5 to 7 minutes.

## Known limits

- DNL under mismatch misses the specification's 0.5 LSB in one sample of ten (0.63).
  There tap 7 reads passed 18 ps too long, so the code below mid-code is 1.6 steps
  wide and the next 0.4. A hand run of the same sample with a shorter sweep put that
  threshold where it belongs, which suggests a fragile decision near the threshold
  rather than an offset: the held levels give the PMOS pair little overdrive, and the
  decision takes 0.6 to 0.8 ns. A flop that decides faster on the held levels is the
  next step.
- At ss the code widths alternate between 0.62 and 1.36 steps (DNL 0.38 LSB at the
  nominal sample), the opposite way to ff (0.75 and 1.25). The ref-side switch width
  balances the charge kicks at tt only, and the balance drifts with the corner.

## Notes

- Past a lead of one divider pulse (3.33 ns at N = 24) the pulse's falling edge is in
  the line, and the code there runs through 0 with the wrong slope (-4 at a lead of
  3.5 ns, -1 at 3.4 ns in the tt run). late reads early throughout. The loop moves
  away from that point, which is unstable for it, and lock detection needs 64 cycles
  of small codes.
- The reference buffer's added jitter is estimated, not simulated: about 0.3 mV rms of
  input-referred noise of the Schmitt stage over its bandwidth, at the pad's slew of
  at least 1 V/ns, gives about 0.3 ps rms, inside the 0.5 ps budget. The pad's kT/C
  noise (64 uV on 1 pF) adds under 0.1 ps.
