# Block parameters and noise budget

The loop model runs on parameters that we measure on transistors at the corner,
at both ends of the temperature range, and on a noise block that we estimate from
simulated sensitivities and device noise. `benches/blockfit.py` makes the first
(`measure(corner)`, written to `model_params.json` in the run folder) and
`benches/noise.py` the second (`noise_params(corner)`, the charge kicks, the
`.noise` runs and the edge noise). `model/noise_budget.py` holds the equations:
the DCO's c and k from the sensitivities and the device noise, a stage's edge
jitter, and `budget(params, loop)`, which adds up the jitter by source. Every jitter and phase noise
figure here is an estimate of that kind, because ngspice has no periodic noise
analysis and its devices are silent in transient. None is a measured random
jitter.

## Block parameters

Every deck includes the corner's header and netlist and then sets its own `.temp`
to -40 or 125 C. The two temperatures run side by side, two ngspice runs at a
time, one thread each.

| parameter | how it is measured |
|---|---|
| `dco.f_fine0_hz`, `f_fine127_hz` | every band at fine 0 and 127 in one run, four ring cycles a code |
| `dco.curve_bands` | the bands that band search picks for 0.8, 1.0 and 1.2 GHz at each temperature end, by the band tables |
| `dco.fine_codes`, `fine_curve` | each curve band at fine 0, 15, 16, 31, 32 and so on up to 112 and 127, as shares of f(127) - f(0) |
| `dco.dither_lsb` | each dither unit alone at fine 64 of each curve band, over the band's mean LSB (f127 - f0) / 127 |
| `divider.hi`, `divider.lo` | prescaler window of each load from glides at N = 23 |
| `caldiv` | window of the /8 from the same glides |
| `tdc.step_s` | tap 1 to tap 13 crossing mid supply, over 12, as the TDC bench takes it |
| `tdc.thresholds_s` | the phase error at which each bit falls, from a search of every threshold |
| `tdc.offset_lsb` | mean of the middle eight bit thresholds over the step |
| `tdc.pulse_s` | least div_clk high time that reads like a long pulse, 7 steps early |
| `refbuf_delay_s` | start of the 100 ps source edge to ref_clk at mid supply, with the TDC as load |

**DCO.** The DCO deck holds the ring with its tap buffer, output buffer and 200 fF
load, the caldiv on ck and a kit buffer on every DCO pin, as in the analog top. The
prescaler's clock inputs are 23 fF each, the estimate that the caldiv bench uses:
on a run at tt, 27 C, band 26, fine 64, the prescaler on transistors moved the ring
by 1e-4 of its frequency and took 44 % of the run time. A d_state machine clocked
by ck stands in for the logic and changes the code once every few ring cycles, so
every step is a whole number of cycles whatever the band. The ring starts from its
`.ic` with `uic` at band 0, and the bands then run in a snake (band 0 at fine 0 and
127, band 1 at 127 and 0, and so on), so each step moves one bank. A step is four
cycles, and its frequency is the mean of the last two periods, because the fine bank
takes about two cycles to settle after a large code change and the caldiv's first
flop makes odd and even periods differ by up to 0.2 %. On a run at tt, -40 C,
bands 0 to 5 from four-cycle steps agreed with twelve-cycle steps within 4e-5.

The band tables come from a first sweep of every band at fine 0 and 127. The
curve bands are chosen from those tables, and a second sweep walks the same snake
from the lowest curve band to the highest, one bank step at a time, and reads
each curve band's curve between its own two band steps (see the failure note on
the weight tail). The first band of that sweep holds 16 cycles after the start.
At each curve band the code rises (or falls, on every other band) through 0, 15, 16, 31, 32
and so on to 112 and 127, six cycles a code, read over the last four. At 64 each dither unit is switched
on alone, 18 cycles a unit and the code itself 18 cycles, read over all but the
first two, because a quarter unit moves the ring by only about 4e-4 and the time
grid leaves up to 4e-4 on a single period. Rising through the codes keeps every
step of the bank small, and on a run at tt, 27 C, band 14, codes 60 to 67 read the
same within 0.01 MHz from eight-cycle and 32-cycle steps. Six cycles leave the
same four cycles to settle as eight did, and two sweeps at tt with eight and six
cycles a code gave carry steps within 0.06 LSB of each other, which is the
sweep's numerical noise. Each share is
f(code) - f(0) over f(127) - f(0), so the curve runs from 0 to 1 and holds both the
bend of the bank (the step falls by 1.4 to 1.5x from end to end at tt) and the steps
across the carries into the upper three bits. We read f(code) itself because the
bank's frequency is not a sum of single-bit steps (see the failure note on the fine
superposition). Each curve band takes 19 steps and 162 ring cycles, against 193
cycles for the whole first sweep.

The kit buffers on the DCO pins matter to the fine bank. At tt, 27 C, band 14,
the step from 63 to 64 reads 1.30 MHz through the buffers and 1.32 MHz in the
analog top, but 1.55 MHz with the pins held by ideal sources, while the steps
between the neighbouring codes read 1.12 to 1.16 MHz in all three. Bit 6 puts the
enable gates of 64 units on one pin, so we take it that its pin moves with the
ring behind a real driver and its units give a little less drive. The sweep
therefore keeps the buffers.

The sweep runs at 50 time steps a cycle at 1.2 GHz. Comparison runs at tt showed
what the cheaper choices cost: 30 steps a cycle moved the bands by up to 0.29 % and
the second bit's share by 10 %, so we kept 50; `.option bypass=1` moved the bands by
at most 0.035 % and the shares by under 1 %, and took 20 % off the CPU time of a
20 ns test, so we kept it. At band 14, codes 60 to 67, it moved every code by about
0.17 MHz and no step by more than 0.01 MHz.

**Divider and caldiv.** The divider deck is the divider bench's circuit (tap source
with 80 ps edges behind 500 ohm, tap buffer, prescaler, P/S counters at N = 23 and the
bias) with the real caldiv on ck. The bias has its own supply from t = 0, so the
operating point holds it settled. For each load the counters are reset at 1 GHz,
held there 30 ns, and the input then glides up to 2.9 GHz or down to 0.3 GHz at
2 % of frequency an input cycle (10 % a prescaler period). The prescaler is judged
as `meas.divider.band_edge` judges it (each pclk period from the first divider edge
holds 4 + mc input cycles) and the caldiv by 8 input cycles to an fclk period. Both
outputs lag their input, the ripple /8 by about a whole input period near 2 GHz,
and during a glide that lag slides across the input edges, so plain counting
between output edges reads one period a cycle long where none is: at ss, -40 C the
prescaler read 6 for 5 once at 1.57 GHz and then divided right up to 2.53 GHz. So
each output edge, less the lag found on the first judged period at 1 GHz, marks the
input edge that started it, and the periods are counted from half an input period
before those marks. A window ends at the input frequency of the last cycle of the
last right period before the first wrong one, the furthest point shown to work.
When no period is wrong, that is the glide's end less its last whole period, so the
window is the range shown to work and not the block's edge. The caldiv window is
the narrower of the two loads' runs.

**TDC and reference buffer.** The TDC deck has the reference from 50 ohm into the
1 pF pad and the reference buffer on stop, with the logic's 20 fF clock root, and
div_clk from a kit buffer behind 100 ohm, as in the TDC bench. A first run with one
divider pulse gives the step, the divider driver's latency and the reference
buffer's delay. The second run places one divider pulse a reference cycle: 37
phases every half step from -9 to +9 steps, then one long pulse 7 steps early,
then pulses of 19, 16.5, 14 and 11.5 steps at that phase. Each phase and high time
is read at the ports from the waveforms, and the bits 15 ns after the reference
edge. Every bit falls once in the sweep, between two phases half a step apart.
Two more runs then halve those brackets: the first puts a point in the middle of
every bracket wider than a quarter step, the second in every bracket of bits 4 to
11 (codes -4 to +4, where the loop works) wider than an eighth. A point that
serves two brackets is run once. Each threshold is then the middle of its last
bracket, within an eighth of a step for bits 4 to 11 and a quarter for the rest,
and the offset is the mean of the thresholds of bits 4 to 11. A search in which a
bit does not fall inside the sweep, thresholds out of order, or a pulse sweep
that reads right or wrong at both ends, raises. The least pulse is the shortest
tested width from which every longer one reads like the long pulse, so it lies up
to 2.5 steps above the true edge, which is far below the shortest div_clk pulse of
the loop (four DCO cycles). The search takes 61 reference cycles besides the
pulses, in four ngspice runs one after the other, and the two temperature ends run
side by side.

At tt the search runs once more at 27 C on a mismatch sample: the mismatch sample
that `make tdc-mismatch` recorded in `benches/tdc_mismatch.json` as worst for the
jitter. Its deck is drawn as the sign-off draws mismatch sample K: the kit's
`tt_mm` section (written out from the kit's library) with `.option seed=K`, and
the corner's temperature, supply and options. The device order of this deck is
not the TDC bench's, so sample K here is not the TDC bench's sample K. The
target runs the search on the ten samples 1 to 10 and, on the tt parameters it
measures first, the model's jitter at 27 C on each (N = 16, 20 and 24, seeds 1 to
3), and records every sample's thresholds, D, offset, code-0 width, largest DNL
and jitter, the worst, and the commit it ran on.

A measurement that cannot be made raises and writes nothing, so a missing field
is absent, never a zero or a guess.

## DCO noise

The DCO runs at the band and fine code that put it nearest 1.2 GHz by the measured
tables, at each temperature end, with its tap buffer, output buffer, 200 fF and the
caldiv. Its pins are held by the code's levels, since no code moves.

*Impulse sensitivity.* An unkicked run gives the ring's edges. Its twins then put 36
triangular charge kicks of 2 fC (10 ps wide) into the ring nodes, twelve a node,
one every other cycle after 14 cycles of start-up, each node's kicks stepping through
the cycle in twelfths from ring0's rising edge. One twin kicks with +2 fC and the
other with -2 fC, and the shift that a kick causes is half the change of the two
runs' edge-time difference across it. That gives the time shift per charge
`h_k(phase)` of node k in s/C, which we interpolate around the cycle.

*Device noise.* At 24 bias points through one cycle of the unkicked run, the three
ring nodes are held at their voltages by sources, and `.noise` at 1 MHz (default
solver, since KLU breaks `.noise`) gives each device's contribution to the current
noise into each held node, split into its 1/f generator and the rest. For device d
at node k this is a white PSD `S_dk` and a flicker PSD `K_dk / f` in A^2/Hz.

*Phase noise.* White current noise adds over the cycle with the square of the
sensitivity, so the rms timing error over a time t is `sqrt(c t)` with

    c = 1/2 mean_phase( sum_k h_k^2 sum_d S_dk )

Each device's flicker moves slowly against the cycle, so it acts through the cycle
mean of its sensitivity, and the 1/f^3 phase noise at 1.2 GHz is `S_phi = k / f^3`
with

    k = (1.2 GHz)^2 sum_dk mean_phase( h_k sqrt(K_dk) )^2

The NMOS and PMOS of a stage are separate devices, so the rising and falling halves
of the cycle, where h changes sign, do not cancel each other's flicker. The DCO's
`L(f) = c f0^2 / f^2 + k / (2 f^3)`.

## Edge jitter of the reference buffer and the TDC

A stage's edge moves by the charge that its noise current adds while the node
charges, over the charging current: `sigma = sqrt(S t_d / 2) / I`, with S the white
current noise into the output held at mid supply with the input at a rail, I the
current into it at that point, and t_d the stage delay. We take t_d as the TDC step
for a line stage (a `tdc_inv` loaded by another) and half the buffer's delay for the
reference buffer's two stages (its output loaded by a `tdc_inv` and 20 fF), and
average the rising and falling edge. One TDC sample crosses 22 such stages (the
three splitter stages and eight line stages to mid code, eight replica stages, the
sampling clock's driver and the divider's output flop), and the reference edge two. `noise.ref_jitter_s` and
`noise.tdc_jitter_s` are the worse of the two temperature ends. The reference
source's own jitter is not part of them.

## Budget

`budget(params, loop)` works at the reference rate. A phase error e (s) reads e / D
codes, the filter gives `u = Kp c + Ki c / (z - 1)` fine LSBs, which reach the DCO d
cycles after the edge (d = n + phi), and a word u moves the next divider edge by
`T Kf u / f0`. The open loop is

    L(z) = T Kf / (f0 D) (Kp + Ki / (z - 1)) (phi z^-(n+1) + (1 - phi) z^-n) / (z - 1)

Noise at the DCO (its own, and the dither) leaves the loop through `1 / (1 + L)`,
and noise on the reading (the reference edge, the TDC's thermal jitter) reaches the
output through `L / (1 + L)`. The terms are the output's time error integrated from
10 kHz to 25 MHz:

| term | source |
|---|---|
| `tdc_quantisation` | the width of code 0 (`T_7 - T_8`) over sqrt(12), the worst case: with noise below D the loop rests inside that code |
| `dco` | white FM c and flicker k, through 1 / (1 + L) |
| `dither` | first-order sigma-delta at fclk stepping by the larger quarter unit (d0 or d1) of the band at N f_ref, through 1 / (1 + L) |
| `reference` | `ref_jitter_s` per reference edge, through L / (1 + L) |
| `tdc_thermal` | `tdc_jitter_s` per sample, through L / (1 + L) |
| `total` | root sum of squares |

Without a `temp_c` in the loop, both temperature ends are worked out and the end
with the larger total is kept. Run alone, `python3 model/noise_budget.py PARAMS`
prints the terms at both ends for the loop at its design gain (a = 0.085,
Ki = Kp / 40, d = 1.5 cycles, Kf the mean LSB of the band at 1.2 GHz), and `--plot`
draws the spectra by source. `python3 benches/noise.py`, under signoff's
environment, measures the corner that signoff sets and prints the same.

## Results

All figures are from schematics with estimated wire loads and the extracted
prescaler. They come from the model bench's runs at tt and ff on revision
accd841 (`signoff sim signoff/pll.toml model --corner C`), the same runs as
the results of the model note, which call `measure(corner)` and
`noise_params(corner)` before the model. The ss rows are the run on revision
460c82c, before the quarter-LSB dither, which was not repeated. Each cell holds
the value at -40 C, then at 125 C.

DCO, dividers and caldiv. The dither column gives, over the curve bands, the
quarter units d0 and d1 and then their four quarters' sum (d0 + d1 + d2); at
ss it is the one-LSB unit of the earlier cell.

| corner | band 0, fine 0 (GHz) | band 31, fine 127 (GHz) | curve bands | dither (LSB) | caldiv (GHz) | prescaler R_hi (GHz) | prescaler R_lo (GHz) |
|---|---|---|---|---|---|---|---|
| tt | 0.510 / 0.505 | 1.684 / 1.553 | 14, 15, 21, 22, 25, 26 | 0.26 to 0.32, sum 1.11 to 1.29 / 0.20 to 0.27, sum 0.82 to 1.06 | 0.361 / 0.361 to 2.666 / 2.666 | 0.336 / 0.310 to 2.534 / 2.534 | 0.684 / 0.756 to 2.721 / 2.721 |
| ss (460c82c) | 0.363 / 0.384 | 1.330 / 1.291 | 22, 23, 27, 31 | one unit 0.94 to 0.96 / 0.97 to 0.98 | 0.361 / 0.361 to 2.271 / 2.666 | 0.336 / 0.310 to 2.117 / 2.075 | 0.560 / 0.528 to 2.271 / 2.720 |
| ff | 0.694 / 0.647 | 2.076 / 1.827 | 2, 5, 11, 15, 18, 21 | 0.27 to 0.34, sum 1.10 to 1.33 / 0.20 to 0.29, sum 0.84 to 1.12 | 0.361 / 0.361 to 2.666 / 2.586 | 0.330 / 0.330 to 2.587 / 2.800 | 0.906 / 1.001 to 2.721 / 2.721 |

A window that ends at a glide's end (0.3 or 2.9 GHz less its last whole period)
is the range the glide showed to work, not the block's edge. Every window holds
the DCO's whole range with R_hi, the load that load select picks.

No glide takes a time step over 25 ps. R_hi's downward glide took 50 ps before,
and on a run at tt, -40 C the deck then cost 44.3 CPU seconds against 49.7 at
25 ps, with the same windows within 1 MHz. Halving the step again (12.5 ps, 40
steps a cycle at the top) cost 88.2 seconds and moved no window by more than
1 MHz either.

TDC (every threshold from the search; the largest DNL is the largest departure
of a code's width from D over codes -7 to +7). The TDC, dividers and caldiv
read the same at tt and ff on accd841 as on 460c82c.

| corner | D (ps) | offset (LSB) | code 0 (D) | largest DNL (LSB) | least pulse (ps) | reference buffer delay (ps) |
|---|---|---|---|---|---|---|
| tt | 29.6 / 31.4 | +0.44 / +0.07 | 1.06 / 0.90 | 0.23 / 0.28 | 499 / 528 | 281 / 296 |
| ss (460c82c) | 38.2 / 38.9 | +0.48 / -0.11 | 1.02 / 1.01 | 0.11 / 0.05 | 653 / 653 | 322 / 336 |
| ff | 24.0 / 26.2 | +0.43 / +0.23 | 0.93 / 0.89 | 0.11 / 0.12 | 398 / 430 | 251 / 266 |
| tt, sample 9, 27 C | 30.05 | +0.32 | 1.05 | 0.29 | - | - |

Over the ten mismatch samples of `benches/tdc_mismatch.json` at tt, 27 C, D read
29.97 to 30.31 ps, code 0 0.77 to 1.05 D and the largest DNL 0.11 to 0.29 LSB.

DCO noise (estimates) at the band and fine code nearest 1.2 GHz, and the edge jitter:

| corner | band, fine | c (1e-18 s) | k (1e6 rad^2 Hz^2) | L(1 MHz) (dBc/Hz) | ref_jitter (ps) | tdc_jitter (ps) |
|---|---|---|---|---|---|---|
| tt | 25, 65 / 26, 69 | 4.71 / 7.83 | 47 / 85 | -105.2 / -102.7 | 0.14 | 0.25 |
| ss (460c82c) | 31, 41 / 31, 51 | 7.22 / 9.64 | 57 / 84 | -104.1 / -102.5 | 0.17 | 0.27 |
| ff | 18, 57 / 21, 58 | 3.48 / 6.15 | 44 / 78 | -105.7 / -103.2 | 0.14 | 0.33 |

The DCO meets the architecture's -95 dBc/Hz at 1 MHz at every corner and both ends,
by 7.5 dB at the worst (ss, 125 C). Flicker sets L(f) below 3 to 4 MHz.

Jitter budget (estimates, rms ps from 10 kHz to 25 MHz) for the loop at its design
gain, from `python3 model/noise_budget.py PARAMS` on the nominal parameters above:

| corner | temperature | TDC quantisation | DCO | dither | reference | TDC thermal | total |
|---|---|---|---|---|---|---|---|
| tt | -40 | 9.09 | 2.16 | 0.46 | 0.04 | 0.06 | 9.36 |
| tt | 125 | 8.12 | 2.90 | 0.31 | 0.04 | 0.06 | 8.63 |
| ss (460c82c) | -40 | 11.22 | 2.43 | 1.47 | 0.04 | 0.07 | 11.58 |
| ss (460c82c) | 125 | 11.34 | 2.92 | 1.23 | 0.04 | 0.07 | 11.78 |
| ff | -40 | 6.44 | 2.06 | 0.51 | 0.04 | 0.08 | 6.78 |
| ff | 125 | 6.70 | 2.74 | 0.36 | 0.04 | 0.08 | 7.24 |

TDC quantisation dominates everywhere, and it is set by the width of code 0
rather than D. The dither term is about a fifth of what the one-LSB units gave (1.50
and 1.73 ps at tt and ff, 125 C, on 460c82c), because the sigma-delta now
toggles a quarter unit. At tt the bench takes the budget on mismatch sample 9
instead (code 0 1.05 D): 9.11, 2.90, 0.31, 0.04, 0.06, total 9.56 ps at 125 C.
The worst total is 11.78 ps at ss, 125 C (460c82c), against the
specification's 18 ps. These are the Python budget's terms; the jitter row
itself is judged on the model's time-domain runs, whose worst over N and three
seeds was 9.99 and 6.73 ps at tt (sample 9) and ff, and 12.39 ps at ss on
460c82c.

`doc/plots/phase_noise_tt.png` shows the spectra by source at tt, 125 C, drawn by
`python3 model/noise_budget.py model_params.json --plot doc/plots/phase_noise_tt.png`
on the parameters of an earlier tt run of this bench (every TDC step D, one-LSB
dither units). The dotted TDC quantisation curve treats the quantisation as
white noise through the loop, for comparison only; the budget takes the worst
case instead.

## Run time

CPU minutes of the model bench runs above, as the bench prints them (every
process, the Python included), and their wall time. The block measurements and
the model runs go two at a time, one thread each.

| corner | DCO | divider and caldiv | TDC | noise | model | all | wall |
|---|---|---|---|---|---|---|---|
| tt | 2.7 | 1.8 | 6.5 | 1.2 | 5.1 | 17.3 | 10.0 |
| ss (460c82c) | 1.9 | 2.1 | 3.4 | 0.9 | 3.2 | 11.6 | 6.3 |
| ff | 2.5 | 1.6 | 3.2 | 1.5 | 3.6 | 12.5 | 6.9 |

The model's build is a make target that runs before the sign-off, outside these
figures. The DCO's first sweep runs 193 ring cycles a temperature end and the
curve sweep 162 a curve band plus its walk (1063 cycles at tt, six curve bands),
at 50 steps a cycle of 1.2 GHz. A single TDC cycle costs about 1900 Newton
iterations, because every edge sets off both lines and sixteen flops, so a
threshold search of 66 cycles and four ngspice runs takes about 100 CPU seconds;
tt runs three of them (both ends and the mismatch sample), ss and ff two.
