# Closing the loop

The loop bench (`benches/pll_bench.py loop`) shows lock on transistors in the
specification's two-run form. A 3 us loop with every analog block on
transistors would take several hours a corner, so a settling run with a
behavioural oscillator and dividers shows that the loop settles and locks, and
a pair of ten-cycle runs with every analog block on transistors shows that the
real blocks count right and correct with the right sign and size. Every
decision the bench makes lives in `meas/` with its tests.

## The bench as built

Every run is at the corner that signoff sets, at the corner's own temperature,
N = 24 and the 1.2 GHz target.

| step | deck | gives |
|---|---|---|
| band sweep | DCO with tap buffer, output buffer (200 fF), /8 and divider; 32 bands at fine 64, 6 ns each, from a `uic` start | every band's frequency, and the state the fit starts from |
| TDC line | reference buffer driving the TDC, one divider edge; a first run times the buffers, the second sends the divider edge 0.8 ns ahead of the reference | the reference buffer's delay, and D between taps 1 and 13 with the flops armed |
| model parameters | blockfit's two DCO sweeps (band tables, then the fine curve and each dither unit at the curve bands) and the TDC's threshold search, as the model bench runs them | the model's DCO (with the three dither units) and TDC at the corner |
| model spur sweep | `model/spur.py`: the model in lock, noise off, at every fine fraction at N = 16, 20, 23 and 24 | the worst reference tone, its fraction and N |
| fit | the sweep's deck at the band nearest 1.2 GHz; the two whole fine codes around the target, 65 and 41 ns | Kf, the fine preset, and a snapshot of every node 16 ns before a divider edge |
| load select | the sweep's deck from its last instant at N = 23 (P = 5, S = 3), at the bands nearest 0.65, 1.0 and 1.45 GHz | the load the rule picks |
| held and free runs | whole transistor deck with the logic, reference held low | the supply current the snapshot lacks, the divider's phase, and how far the whole deck runs from the fit |
| settling run | behavioural DCO and dividers (`osc_model.spice`), reference buffer and TDC on transistors; 200 ps reference step at 0.2 us, 3 us | the lock flag |
| pair | whole transistor deck, ten reference cycles: (b) in lock at the model's worst fraction for N = 24, (a) with the divider 100 ps late | counts, the correction, the spur and the power |
| model pair | `model/pair.py` step pair on the model parameters above, the same band and GAIN register, the model's own lock word | agree_pct |

The bench keeps at most three simulators going at once. Its worker processes
and its own chain (fit, held and free runs, pair run (b)) take slots from one
count that they share; the model measurement takes two, since blockfit runs
its two temperature ends side by side. The band sweep, the TDC line and the
model measurement start together, and the three load-select probes start from
the sweep's last instant; the held and free runs assume R_hi, the load that
wins a tie, and are run again if load select picks R_lo. The settling run and
the model's spur sweep need only the fit, D and the model parameters, so they
start as soon as those are known and run beside everything that follows. The
bench prints the CPU minutes of each step, `wall_minutes` and `run_minutes`,
the whole bench's CPU time.

### Load select

The bench applies the logic's load-select rule. At each probe band the
divider must count right at N = 4P + 3, so that the swallow is in use: every
divider period from 2 ns into the run holds exactly 23 DCO cycles, and the run
must hold at least two whole periods (a divider that stops part-way is a
miscount, since the window is judged by the periods it should hold). The load
that counts right at all three bands wins, R_hi on a tie, so R_lo is only tried
when R_hi fails a band. When neither load passes, the bench fails (error 4).
The bench prints `load_selected`, 0 for R_hi and 1 for R_lo, and every later
run uses that load.

### Gains and D

The GAIN register is written from the design's base gains at the corner's
own Kf and D: Kp = a f0 D / (Kf T) with a = 0.085, and Ki = Kp / 40. The
register holds Kp in 2^-9 LSB and Ki in 2^-15 LSB. At tt, Kf = 1.733 MHz and
D = 30.11 ps give Kp = 0.0879 LSB (45/512) and Ki = 0.00223 LSB (73/32768), so
GAIN = 0x492D.

D comes from the TDC line deck: the reference buffer drives the TDC's stop as
in the loop, and one divider edge runs down the line. A first run times the
reference buffer and the divider's output stage; the second sends the divider
edge so that it enters the line 0.8 ns ahead of the reference, and D is the
mean stage delay between taps 1 and 13. In lock the two edges arrive together
and the stop fires half a line later, so the taps that decide a code are
crossed while the flops wait. With the divider edge 2.75 ns after the
reference, the flops holding, the line read 28.2 ps at tt; with the two edges
together, taps 9 to 13 cross as the flops fire, and it read 29.3 ps. The bench
prints D as `tdc_step_ps`, beside the TDC bench's step at the same corner.

### The model beside the transistors

The model runs on parameters that the model bench's own measurement functions
(blockfit's DCO sweeps and the TDC's threshold search) give at the corner; the
dividers' windows are left open, since neither model run below tests them. At
ss and ff the corner's temperature is one of the two ends, which the model reads
alone there, so only that end is measured, and its curve bands are those that
band search picks at that end. The curve bands hold the band for 1.2 GHz at
each measured end, so the units of the pair's band are measured there or taken
between neighbouring curve bands. Nothing is fitted from the transistor runs.

The spur sweep (`model/spur.py`) locks the model, noise off, at every fine
fraction at N = 16, 20, 23 and 24, in the band nearest the target, with the
model's DCO moved by the few hundred kHz that put the word on the target and
the design's gains. Its output edges over 208 reference cycles give the
largest line within 1 MHz of f_ref, 2 f_ref and 3 f_ref (`meas.spur.near_tones_dbc`).
A run is filed under the word that the loop held, which can sit 1/256 off the
placed one; the fractions that no run held are placed again from either side.
Where the top of the last level pair overlaps the next whole code, the loop
holds the next code's low fractions instead, so some fractions stay unheld; the
bench prints the count. Run (b) is then placed at the fraction that is worst at
N = 24: the fine word nearest the preset with that fraction, and a reference
that runs the few ppm off 50 MHz that put the loop there, as a ring that far
off would. The dither's mean at that word is worked out from the units that
the fit measures together at the lock point, shared among d0, d1 and d2 as the
model's units of that band are.

The model pair (`model/pair.py`) runs the step pair on the same parameters at
the band and GAIN register of the transistor pair (settings, not fits), at the
fraction where run (b) sits, placed as the spur sweep places its runs. Around
a word the DCO's slope mixes the toggled quarter unit and the step to the next
whole code, so two pairs at different fractions see different loop gains; at
its own lock word the model missed by 24 % at ss (the attempt records in
`doc/attempts/` give the three steps to the present form). `agree_pct` compares the correction that each pair reaches by
edge 10, response at edge 0 less response at edge 10, as a share of the
transistors'. A model with half or twice the loop gain misses it by 44 to 55 %,
which `tests/test_meas_correction.py` checks on a sampled loop.

### Supplies

The ring has a supply pin of its own, VDDO. The analog top (`spice/pll_analog.spice`)
puts 100 pF of the kit's MIM capacitor on VDDO and 200 pF on VDD, 165 units of
30 x 30 um. In the whole deck each supply and the ground reach the chip through
a bond wire and pin of 1 nH and 0.2 ohm, and the settling run has the same on
VDD and the ground. With all three wires the banks and the package would ring
at 231 and 447 MHz with pole Q of 7.3 and 14, so three quarters of each bank sit
behind a poly resistor (`res_generic_po`, 3 ohm on VDD and 4 ohm on VDDO, near
sqrt(L / C)). The poles then have Q 1.7 at 242 MHz and 1.3 at 498 MHz, and at
most 2.2 with the resistors 25 % low and the banks 10 % high; the figures are
the state-space poles of the package and banks with ideal parts (the comment in
the analog top gives them). The IR drop in the ground wire slows the ring by
about 1.7 MHz at tt, which the free run measures.

The logic sits on a supply of its own, but its current returns through the
chip's VSS. Its d_cosim model draws nothing, so the run's setup file draws the
logic plan's 1.5 mW from VSS as triangular pulses of 2 ns at both edges of the
reference, 8.3 pC each, with no decoupling of the logic's own. This bounds what
the logic can do to the analog ground until the flow gives the logic's own
current. Every clock is read against the chip's VSS, which moves on its wire.

Note that the kit's MIM model ignores `mult` in ngspice, so the decoupling
carries its count in `m` as well.

### Starting settled

Only the band sweep starts with `uic`. Every later run starts from a snapshot
of every node of an earlier run, held by `.ic` while ngspice finds the
operating point, so the devices' own internal nodes are solved for that state
and nothing has to settle. The fit is repeated from its own end, up to six
times, until its two codes bracket the target and nbias has moved less than
2 mV in the 20 ns before the snapshot. nbias carries a ripple of about 45 mV at
the ring's rate at ss, so the drift is compared in means over four whole ring
periods (`meas/periods.py`), which stopped the fit at its second run at ss. The whole deck takes the fit run's
snapshot. Its operating point draws less supply current than the running
circuit, so a current source on each on-chip supply draws the difference until
t = 0, and the bond wires start out carrying the running current.

The logic's reset synchronisers release on the second edge of their own clock.
The runs from a snapshot start 16 ns before the first reference edge, which
leaves the fclk domain and its dither running by then, and a reference pulse at
3 ns makes the first reference edge of the pair the first one the filter
takes. The logic's outputs reach the analog top 0.3 ns into every run, and the
ring is held by en until then, so the whole deck's divider edge comes up to a
ring period later than the snapshot's. The free run finds it.

### Simulator settings

The whole deck runs at a relative tolerance of 2e-3 rather than ngspice's
1e-3. On 27 ns of the whole deck at tt this took the CPU time from 2.05 to
1.64 minutes and slowed the ring by 0.5 MHz (a third of a fine LSB), which the
free run measures with the same deck and takes out of the pair's preset. The
XSPICE bridges make ngspice cut the truncation tolerance to 1, which held the
ring's steps near 11.5 ps against the 16.7 ps limit. `xtrtol=2` lets them grow
to the limit, `bypass=1` skips devices whose terminals have not moved, and
`noopiter` sends the operating point at once to gmin stepping, where it always
ended. Together they took the pair at tt from 11.0 to 7.5 CPU minutes a run.
The pair's figures moved by no more than a step limit 0.1 % shorter moves them
alone (correction ratio 1.035 to 0.951, agree_pct 7.8 to 8.9, spur -54.0 to
-56.5 dBc, power unchanged), because one TDC code read differently in ten
cycles shifts them that much. The TDC line is measured at 1e-4, and the
oscillator decks keep 1e-3. The settling run has `bypass=1` and a relative
tolerance of 2e-3 as well: at tt the lock flag rose at 1.861 us with and
without it and the CPU time fell from 3.6 to 2.6 minutes (the deck's comment
gives the figures). A looser truncation tolerance there moved the phase error
before the step by 5 to 8 ps (see the failure note on it). The settling run
ends 20 cycles after the lock flag rises, or at 3 us without it.

Every run that judges a divider latch keeps its time step under 30 ps: the
pair and the free run at T/50 (16.7 ps), and the load-select probes at T/50 or
29 ps, whichever is shorter (the probe at 0.65 GHz would take 31 ps at T/50).

The settling run spends its time on the transistors, not on the oscillator
model: in 0.6 us at tt it took 10 300 time points, about 220 of them a
reference cycle in bursts at the divider's edges and the reference's, where the
TDC line and its flops switch, and 70 in between. Dividers made as oscillators
of their own at f/N and f/8, in place of counters behind a 1.2 GHz oscillator,
took the same 5.8 CPU minutes for 1.2 us and were dropped (see the failure
note on them).

### Decisions

| figure | rule | code |
|---|---|---|
| `load_selected` | as above | `meas/loadselect.py`, `meas/periods.py` |
| `settle_locked` | lock flag up and held to the end, loss of lock never high, the last ten codes within +-1 | `meas/lock.py` |
| `count_errors_a`, `count_errors_b` | divider periods of another length than N DCO cycles, and periods missing, from the first reference edge to the end of the run | `meas/periods.py` |
| `correction_right_sign`, `correction_within` | the DCO frequency of (a) minus (b) between reference edges 2 and 10, from the difference of their phase errors, must be positive and within +-30 % of the change that Kp and Ki predict from the codes that (a) and (b) read, on the fit's whole codes and the dither's levels at the words the filter makes (rounded to 1/256), with the word of edge k acting from k + 1.33 to k + 2.33 | `meas/correction.py` |
| `locked` | `settle_locked`, no count error in (a) or (b), and the correction passes | `meas/lock.py` |
| `spur_dbc` | largest sideband at the first three reference harmonics of the output's edges in (b), cycles 2 to 10, with a drift term, with (b) at the model's worst fraction for N = 24 | `meas/spur.py` |
| `spur_model_worst_dbc` | largest line within 1 MHz of the first three reference harmonics of the model's output over every fraction held at N = 16, 20, 23 and 24, with its fraction and N, and the worst at each N | `model/spur.py`, `meas/spur.py` |
| `tdc_step_ps` | mean stage delay of taps 1 to 13 with the divider edge 0.8 ns ahead of the reference | `benches/pll_bench.py` |
| `power_mw` | mean power of VDD and VDDO in (b) over cycles 2 to 10, each positive, plus the logic's 1.5 mW | `meas/power.py` |
| `agree_pct` | the model's correction by edge 10 against the transistors', as a share of the transistors' (`correction_model_ps`, `correction_transistors_ps`) | `meas/correction.py` |

The code of each edge changes across the ten cycles as the error shrinks, so
the correction is judged against the change the gains predict from the codes
(a) and (b) read rather than from the first code alone. The bench also prints
Kp c Kf, with c the first code that (a) reads beyond (b)'s, as
`kp_c_kf_mhz`, and the correction over it as `correction_over_kp_c_kf`.

## Results

Figures from `signoff sim signoff/pll.toml loop --corner C` at tt, ss and ff,
one corner at a time, on commit d9c5285
(schematic with the extracted prescaler, 2026-12-22), while other
simulations shared the machine. The model rows use the model on the
parameters that the bench measured at the corner. The model bench's changes
were merged after these runs, and the README's results give the loop's figures
on the current revision.

| | tt | ss | ff |
|---|---|---|---|
| band, fine word of the pair | 26, 54.3320 | 31, 50.5820 | 18, 58.1680 |
| Kf at the fit, the three dither units together (MHz) | 1.733, 1.815 | 1.364, 1.025 | 1.938, 2.270 |
| D (ps), reference buffer delay (ps) | 30.12, 252.9 | 38.72, 296.0 | 24.00, 222.6 |
| GAIN | 0x492D | 0x774A | 0x3420 |
| whole deck against the fit (MHz) | -1.735 | -1.205 | -2.021 |
| reference off 50 MHz for (b) (ppm) | 477.7 | -228.1 | 804.0 |
| `load_selected` | 0 | 0 | 0 |
| settling run: lock flag up (us), within 30 ps after the step (us) | 1.78107, 0.341 | 2.74114, 1.301 | 1.86108, 0.961 |
| `count_errors_a`, `count_errors_b` | 0, 0 | 0, 0 | 0, 0 |
| first phase error of (a), (b) (ps) | 114.4, 13.8 | 105.5, 4.1 | 93.8, -6.8 |
| correction (MHz), predicted on the words (MHz), ratio | 0.4242, 0.4233, 1.002 | 0.4935, 0.5089, 0.970 | 0.4985, 0.4855, 1.027 |
| `locked` | 1 | 1 | 1 |
| `spur_dbc` (run (b)) | -40.34 | -41.10 | -40.68 |
| `spur_model_worst_dbc` (fraction, N) | -52.84 (0.8750, 16) | -55.67 (0.8750, 16) | -50.47 (0.1680, 24) |
| model's worst at N = 16, 20, 23, 24 (dBc) | -52.84, -54.59, -53.76, -53.69 | -55.67, -58.33, -58.17, -58.40 | -51.26, -52.28, -50.72, -50.47 |
| `power_mw`: VDD + VDDO + logic plan | 3.649 + 5.745 + 1.5 = 10.893 | 3.374 + 4.261 + 1.5 = 9.136 | 3.983 + 7.869 + 1.5 = 13.352 |
| correction by edge 10: transistors, model (ps) | 60.9, 60.3 | 72.7, 60.1 | 68.7, 69.6 |
| `agree_pct` | 0.9 | 17.3 | 1.3 |

Run (b)'s spur is set by the logic's return current, not by the dither: in a
run at tt on the same deck with the logic's pulses left out, the spur read
-50.6 dBc, where it read -40.5 dBc with them, the line at 2 f_ref. The logic's
pulses are drawn with no decoupling of the logic's own, which bounds them. The
model's spur sweep has no ground and gives the dither's own tone; it held 188
to 220 of the 256 fractions at each N on the tt parameters, the rest lying
where the top of the last level pair meets the next whole code.

At ss the model corrected 60.1 ps against the transistors' 72.7 ps. Near a
whole code the DCO's slope changes from the toggled quarter unit to the code's
own step, and at band 31 at ss the units add only 0.75 of that step; the
model's units there come from blockfit's measurement at band 31, and its code
steps from the fine curve at band 16.

CPU minutes of each step, from the same runs:

| step | tt | ss | ff |
|---|---|---|---|
| band sweep | 1.0 | 1.1 | 0.9 |
| fit | 1.5 | 1.1 | 1.3 |
| TDC line | 0.2 | 0.2 | 0.2 |
| model parameters (blockfit) | 2.4 | 1.1 | 0.8 |
| held and free runs | 0.7 | 0.5 | 0.8 |
| load select | 1.1 | 0.8 | 0.9 |
| model spur sweep | 1.4 | 1.4 | 1.4 |
| settling run | 2.6 | 3.1 | 3.2 |
| pair (a), (b) | 3.6, 3.6 | 3.3, 3.3 | 3.7, 3.7 |
| model pair | 0.0 | 0.0 | 0.0 |
| `run_minutes` | 18.2 | 15.8 | 16.9 |
| `wall_minutes` | 7.5 | 6.9 | 7.3 |

The bench took 50.9 CPU minutes for the three corners. The bench before these
changes took 15.9 CPU minutes at tt on the same machine earlier the same day,
and 30 to 33 a corner in the clean-clone run with the whole sign-off beside it.
The new work costs 3 to 4 CPU minutes a corner: the model parameters (2.4 at
tt, where both temperature ends are measured, 0.8 to 1.1 at ss and ff) and the
spur sweep (1.4, about 1300 model runs). The settling run's stop at the lock
flag and its tolerance paid about 1.8 of it at tt.

## The pair at N = 23 and 16

The same pair runs at N = 23, where the prescaler swallows (P = 5, S = 3), and
at N = 16 (P = 4, S = 0) through `pll_bench.py pair --ndiv N`, outside CI. The
subcommand runs the band sweep, the fit at N x 50 MHz, load select, the TDC
line, the free run and the pair, and prints the pair's figures; it has no
settling run and no model pair, which the specification ties to N = 24. It
takes the corner files of the last tt loop run (`make pair`).

The pair subcommand has not been run on the quarter-LSB dither and the
package's ground; the figures below are from the bench before them.

At N = 23 and tt (`build/pair/n23.log`, schematic): band 25, fine preset 53.23,
Kf 1.716 MHz, GAIN 0x4229, load R_hi. Every period of (a) and (b) held 23
DCO cycles. (a) started 104.4 ps late and (b) 3.3 ps. The correction was
+0.429 MHz against +0.418 MHz predicted from the codes (1.026), and against
Kp c Kf with c = -4, the first code of (a) beyond (b), 0.780. The spur was
-55.7 dBc and the power 10.57 mW (3.32 VDD, 5.75 VDDO, 1.5 the logic plan's).
The run took 32.0 CPU minutes and 18.9 wall minutes beside other simulations.

N = 16 has not been run yet.

## Earlier steps

The loop was first closed with the real logic around stand-ins, then the
blocks went to transistors one at a time (the development decks in
`benches/dev/`, which have no transistor behind their stand-ins and give no
figure of the specification). What each step taught is kept here.

- d_cosim hands an output to ngspice only when one of its inputs changes, so a
  pulse made inside the Verilog between two reference edges never reached the
  deck. Every output the decks use is now a function of an input.
- d_cosim delays its outputs by 1 ns unless told otherwise. The decks set
  300 ps, about a flop's clock-to-output.
- With the ring on transistors the phase recovered at about 20 ps a
  microsecond, because the plates of the open coarse units were floating (see
  the failure note on floating plates).
- A fine preset 1 LSB off walked the phase out of the TDC's range before the
  integrator caught up, so the fine preset comes from the two whole codes
  around the target, measured at the corner.
- The fit deck runs mostly at the largest time step, while the logic's events
  cut the whole deck's steps shorter, and the trapezoidal rule makes the ring
  slower at the longer step (the same ring at fine 54 ran at 1.19895 GHz with
  steps of T/50 and 1.19991 GHz with steps of T/100). The free run measures the
  difference, and the pair takes the fit shifted by it.
- The first behavioural oscillator integrated its frequency into a phase node,
  and ngspice stepped over its edges. XSPICE's `d_osc` sets a breakpoint at
  each edge, which places the divider's edges exactly.
- Until the pair, the ten transistor cycles were one run judged against a run
  with the reference held low, on an ideal supply, with the load fixed at R_lo
  and a correction of any size passing. The pair, the package and load select
  replaced that. That bench took 21.5, 18.4 and 24.3 CPU minutes at tt, ss and
  ff alone on the machine; with the pair and the package on the settling run
  the bench took 45 to 52 CPU minutes a corner, before the steps ran side by
  side and the whole deck went to a relative tolerance of 2e-3.
