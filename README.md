# lyse-tick

lyse-tick is an all-digital integer-N PLL for SKY130 at 1.8 V. It makes the 0.8 to
1.2 GHz transmit clock of a serial link from a 50 MHz reference, in 50 MHz steps
(N = 16 to 24), and is meant to hold lock while the die drifts from -40 to 125 C
with the supply at 1.8 V +-5 %. It drives the serializer's 200 fF clock load and
reports a lock flag and a loss-of-lock flag.

The loop is a three-stage ring DCO with MIM coarse bands and a tristate fine bank,
a divider that stands on a super-dynamic 4/5 prescaler with switched res_high_po
loads, a 16-step flash TDC on two complementary inverter lines with an early/late arbiter, and a proportional-integral
filter in SystemVerilog with a sigma-delta dither on the fine word.

## Block diagram

```
 REF_IN --[refbuf]--+-- ref_clk ------------------------------------> logic (ref domain, 50 MHz)
 (50 ohm, 1 pF pad) +--[tdc: 10-stage replica]-- track, fire           |
                                                  |                      |
 div_clk --+--> [tdc: splitter, two 16-stage lines -> 16 flops] -- q --->|
           +--> [tdc: early/late arbiter] --------------------- late --->|
           |                                                             | band fine dith
 [pscount: P 4..6, S 0..3] <-- pclk -- [prescaler 4/5] <-- ck,ckb --+    | load_sel p s div_rst
    ^ mc -----------------------------> (super-dynamic)  [tapbuf] <-+-- p0    (through kit buf_2)
    |                                    ^ nbias ^ load_sel         |    v
    |                          [bias: beta multiplier]              |  [dco: 3-stage ring, MIM bands,
    |                                                               |   tristate fine, dither units]
    |   ck --> [caldiv: static TSPC /8] -- fclk --> logic fast domain (frequency count, dither)
    +-- p1 --> [outbuf] --> CLK_OUT (200 fF)
```

Leaf cells are xschem schematics in `cells/`, the blocks above them are hand SPICE
in `spice/`, the logic is in `rtl/`, the benches in `benches/` and the measurements
that turn simulation output into figures in `meas/`. Block notes are in
`doc/blocks/`, design failures and their fixes in `doc/failures/`, and the design
review in `doc/design_review.rst`.

## Results

The prescaler is drawn (`layout/prescaler.tcl`) and extracted with its wiring
capacitance, and every bench that holds it (div, dco, loop, model and the
prescaler's own pre) simulates that extracted netlist. Every other analog block
is a schematic (transistors with junction areas and estimated wire loads). The
model's rows come from the model, whose parameters the model bench measures on
those netlists at the same corner and at both temperature ends. Each
figure is the worst value at the corner, over both temperature ends where the
row runs at both, over the mismatch samples where it has them, and over the
model's seeds, N and places where it runs several. The range beside a worst
figure runs from the least to the worst of them.

Figures from `signoff run signoff/prescaler.toml` and `signoff run
signoff/pll.toml` in `make test` on a clean clone of commit 33448ff (2026-12-22,
61.9 minutes and 467 CPU minutes in all). The prescaler's configuration signed
off (SIGNOFF PASS). The loop's configuration reads SIGNOFF OPEN, and every row
that failed is on the pending list. "-" marks a row that runs at typical only,
and a figure in bold is not met or not built yet. A divider edge written "at
most" or "at least" lies past what the bench's glide judges (see
`doc/blocks/prescaler.md`).

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| dco_reach_low | at most 0.8 GHz | 0.510 | 0.384 | 0.694 | dco, schematic, extracted prescaler as load |
| dco_reach_high | at least 1.2 GHz | 1.555 | 1.294 | 1.830 | dco, schematic, extracted prescaler as load |
| dco_band_overlap | at least 20 % | 77.1 | 68.7 | 81.1 | dco, schematic, extracted prescaler as load |
| div_counts | 0 miscounts | 0 | 0 | 0 | div, extracted prescaler |
| div_band_low | at most 0.7 GHz | at most 0.316 | at most 0.316 | at most 0.316 | div, extracted prescaler, N = 23, 19 and 21 |
| div_band_high | at least 1.35 GHz | at least 1.450 | at least 1.450 | at least 1.450 | div, extracted prescaler |
| div_band_low_mismatch | at most 0.7 GHz | at most 0.630 (10 samples, 0.605 to 0.630) | - | - | div, extracted prescaler |
| prescaler_band_move (project's row) | at least 20 % | 93.3 | 41.8 | 185.6 | div, extracted prescaler |
| prescaler_counts (signoff/prescaler.toml) | 0 miscounts | 0 | 0 | 0 | pre, extracted prescaler |
| prescaler_rlo_counts (project's row, signoff/prescaler.toml) | 0 miscounts | 0 | 0 | 0 | pre, extracted prescaler with R_lo |
| caldiv_counts | 0 miscounts | 0 | 0 | 0 | caldiv, schematic |
| caldiv_sweep_top | at most 1 (fastest band over the caldiv sweep's top) | 0.70 | 0.56 | 0.87 | dco, schematic |
| tdc_mid_code | -1 to 1 LSB | 0.21 | -0.08 | 0.42 | tdc, schematic |
| tdc_mid_code_mismatch | -1 to 1 LSB | 0.33 (10 samples, 0.10 to 0.33) | - | - | tdc, schematic |
| tdc_saturation | 0 code errors | 0 | 0 | 0 | tdc, schematic |
| tdc_arbiter_sign | 0 wrong signs | 0 | 0 | 0 | tdc, schematic |
| tdc_dnl_mismatch | at most 0.5 LSB | 0.26 (10 samples, 0.13 to 0.26) | - | - | tdc, schematic |
| lock_transistors_tt | locked | 1 | - | - | loop, schematic and extracted prescaler, two-run form |
| lock_transistors_all | locked | 1 | 1 | 1 | loop, schematic and extracted prescaler, two-run form |
| ref_spur | at most -35 dBc | -40.11 | -40.84 | -40.59 | loop, schematic and extracted prescaler, run (b) |
| power | at most 20 mW | 10.9 | - | - | loop, run (b): 9.4 mW analog plus the plan's 1.5 mW for the logic |
| model_agrees | at most 20 % | 14.2 | 17.6 | 16.3 | loop against the model |
| ramp_phase_error | at most 150 ps | 95.0 (31.9 to 95.0, 40 ramps) | 125.3 (41.3 to 125.3) | 106.5 (55.5 to 106.5) | model |
| ramp_no_lol | 0 events | 0 | 0 | 0 | model, 40 ramps |
| supply_step_phase | at most 150 ps | **not built** | **not built** | **not built** | model, once the ring's regulator is built |
| supply_step_no_lol | 0 events | **not built** | **not built** | **not built** | model, once the ring's regulator is built |
| bandwidth | 0.6 to 1.6 MHz | **1.955, unmet after a ramp to -40 C** (0.746 to 1.955, nine places) | 1.504 (0.780 to 1.504) | **1.689, unmet after a ramp to -40 C** (0.757 to 1.689) | model |
| peaking | at most 2.5 dB | 1.99 (1.38 to 1.99) | 2.13 (1.15 to 2.13) | 2.23 (1.40 to 2.23) | model, nine places |
| cold_start | at most 40 us | 30.7 (28.4 to 30.7, 85 starts) | 31.7 (29.2 to 31.7) | 32.2 (28.1 to 32.2) | model |
| jitter | at most 18 ps | 9.99 (9.31 to 9.99, 9 runs) | 13.03 (12.08 to 13.03) | 6.73 (6.29 to 6.73) | model, estimate |
| jitter_stretch (stretch, gates nothing) | at most 12 ps | 9.99 | - | - | model, estimate |
| logic_bench | 0 failures | 0 | - | - | logic, RTL around the model |
| logic_cases | at least 6 | 14 | - | - | logic, RTL around the model |
| bringup_locks, bringup_error_code | lock from reset; an error code on a forced failure | **not built** | - | - | C bring-up through Verilator |
| logic_setup_slack, logic_hold_slack, logic_route_clean | no negative slack; 0 violations | **not built** | - | - | the kit's stock OpenROAD flow |

The prescaler's layout passes DRC (the kit's KLayout deck and Magic's rules),
LVS and extraction in the same run of `signoff/prescaler.toml`. The loop and
model benches take their divider from the extracted prescaler through their
load-select probes and glides.

The bandwidth and peaking rows are judged at nine places: N = 16, 20 and 24,
each after a cold start at the corner's temperature and after a 1 ms ramp from
each end of the range to the other. The response is the model's own to
reference phase modulation. GAIN_CAL sets the loop gain at the temperature of
the cold start, and nothing in lock holds it through the drift yet, so after a
ramp to -40 C the gain reads 1.21 times the design's at tt (N = 16) and 1.35 at
ff (N = 24). That is where the bandwidth leaves its band. Every cold start lies
within 0.85 to 1.15 of the design gain (0.982 to 1.056 at tt, 0.913 to 1.065 at
ss and 0.972 to 1.039 at ff, over 85 starts). The row stays on the pending list
until the gain is held in lock (`doc/failures/model-gain-drift.md`).

The cold start runs from reset at N = 16, 20 and 24, band search and load select
included. The ramps go from -40 to 125 C and back, or the other way, 1 ms a leg,
at N = 16 and 24 over seeds 1 to 10, with band switches. The worst ramp is
N = 16 at every corner (seed 9 from -40 C at tt, seed 9 from 125 C at ss, seed 3
from -40 C at ff). At ss every N = 16 ramp read 114 to 125 ps. D, the TDC step,
is 30.2, 38.8 and 24.4 ps (tdc bench).

The supply-step rows have no bench yet. They wait for the ring's own regulator
and the DCO resized on it (pending as `ring_regulator`). The ring takes its
supply straight from VDDO, and a step of 1 mV in lock saturates the TDC, so the
loop as built holds lock only on a steady supply.

The jitter is an estimate, not a measured random jitter: ngspice's devices are
silent in transient. The model's time-domain run takes seeded noise sequences
sized from the DCO's impulse sensitivity (charge kicks in one transient) and
device noise (`.noise` at the cycle's bias points), with the TDC's quantisation
and the dither exact. At tt the model's TDC is mismatch sample 9, the worst for
the jitter in the record of `make tdc-mismatch`. The noise budget integrates the
same sources through the loop's transfer from 10 kHz to 25 MHz. Its terms at
125 C, where the jitter is worst, are:

| source (ps rms) | tt | ss | ff |
|---|---|---|---|
| TDC quantisation | 9.11 | 11.34 | 6.70 |
| DCO device noise | 2.90 | 2.92 | 2.74 |
| dither | 0.31 | 0.22 | 0.36 |
| reference path | 0.04 | 0.04 | 0.04 |
| TDC thermal | 0.06 | 0.07 | 0.08 |
| total | 9.56 | 11.72 | 7.24 |

The loop bench runs the specification's two-run form on the schematics and the
extracted prescaler, because the loop with every block on transistors takes
hours a corner. The ring has its
own supply VDDO with 100 pF of MIM decoupling (200 pF on VDD). VDD, VDDO and VSS
come through a package model of 1 nH and 0.2 ohm each. The bench fits the DCO at the
corner's own temperature, picks the prescaler load by the load-select rule at
that corner (R_hi at every corner), and starts every run with the bias settled.
The settling run has a behavioural DCO and dividers fitted at the corner, with
the reference buffer and TDC on transistors, and takes a 200 ps reference step.
Then two ten-cycle runs at N = 24 have every analog block on transistors: (b) in
lock, and (a) its twin with the divider 100 ps late. Every divider period of
both must count 24. The frequency of (a) minus (b) must move with the right
sign and within +-30 % of the change that the gains predict from the codes
that (a) and (b) read, taken through the DCO's word map (the fit's whole codes
and the dither's levels). `locked` is 1 when all of this holds.
`agree_pct` compares the correction that (a) minus (b) reaches by edge 10 with
the same pair in the model. The spur and the power come from (b). The spur is
the largest sideband at the first three reference harmonics. At every corner
it is the line at 2 f_ref (-52.0, -40.1 and -52.0 dBc at f_ref, 2 f_ref and
3 f_ref at tt, read again with `meas.spur` from run (b)'s edges in the same
clean-clone run), which the logic's return current in the shared VSS bond wire
sets. The power adds the plan's 1.5 mW estimate for the
logic, which the flow has not measured yet (pending as `logic_power`).
`doc/loop_bring_up.md` tells how the loop was closed.

Each prescaler latch is super-dynamic: its hold pair has a tail of its own,
smaller than the read pair's, so a held value decays with the load's gain. With
R_lo the hold pair keeps 1.75 of its 2.5 tail units and a hold gain under one, so the cell
loses its held value at low input frequencies, which gives it a lower band edge.
The switch to R_hi (the whole hold tail on the higher load) moves that edge down
past the bottom of the bench's glides. The project's row `prescaler_band_move` holds
this: R_lo's lower edge must lie at least 20 % above R_hi's at every corner and
both temperature ends. Load select picks R_hi wherever R_hi passes its three tests.

Every row of the specification that is not met yet, every part not built yet,
and every aim not met yet is listed with its reason in `signoff/pending`, which CI
prints.

## CPU time

Minutes of each bench in the clean-clone run above, over its corners and
samples. CI aims at 30 minutes on 8 cores, and its budget is 240 CPU minutes, so
that a machine with 2 cores finishes inside CI's two hours.

| bench | runs | minutes |
|---|---|---|
| pre (signoff/prescaler.toml) | 6 | 20 |
| dco | 6 | 27 |
| div | 16 (10 mismatch samples) | 75 |
| caldiv | 6 | 5 |
| tdc | 13 (10 mismatch samples) | 69 |
| loop | 3 | 157 (58, 48 and 51 CPU a corner) |
| model | 3 | 110 (39, 34 and 36 CPU a corner) |
| logic | 1 | 6 |

The deck benches' figures are the wall minutes of their runs, which ran one
thread each. The loop, model and logic benches print their own CPU minutes.
The logic's Icarus tests ran beside the sign-off. In all the run took 61.9
minutes and 467 CPU minutes (`/usr/bin/time` over `.ci/run`), on a machine
whose load stood at 13 to 15 while the loop and model benches ran. That is
nearly twice the CPU budget (pending as `ci_time`). The loop bench costs most:
its model parameters took 18.4 CPU minutes at tt, where it measures the blocks
at both temperature ends, and 7 to 8 at ss and ff, where it measures them at
the corner's own end. The prescaler's configuration runs first, in 4 minutes.

## Commands

The loop bench at tt (about 30 CPU minutes, 14 minutes alone on the machine):

    make lock

The transistor pair of the loop bench at N = 23 and 16, outside CI (results in
`doc/loop_bring_up.md`):

    make pair

The prescaler's layout, written to `build/layout/prescaler.gds` by Magic from
`layout/prescaler.tcl` (`make test` runs it too; `doc/blocks/prescaler.md`,
section Layout):

    make layout

Each block's shortest bench at the crossings of the corners, outside CI (results
in `doc/crossings.md`):

    make crossings

The TDC's ten mismatch samples under the model at tt, which picks the sample
that the model bench's jitter runs use (recorded in `benches/tdc_mismatch.json`,
the worst is sample 9):

    make tdc-mismatch

The divider at every N from 16 to 24 at every corner and temperature end, which
finds the N that the div bench runs beside N = 23 (`doc/divider_sweep.md`,
worst N 19), and the divider and prescaler benches again with their steps
halved (`doc/divider_halfstep.md`):

    make divider-sweep
    make divider-halfstep

The logic bench's 40 ramps on the tt, ss and ff parameter sets, written to
`doc/ramp_sweep.md` (not run yet):

    make ramp-sweep

The tests that CI runs (netlists, measurement tests, the logic's Icarus tests and
Yosys reads, and the whole sign-off on every configuration in `signoff/`):

    make test

`make test` needs the project's sign-off command `signoff`, which runs every bench
at its corners and judges the figures against the specification's limits
(`signoff/pll.limits.toml`, included by `signoff/pll.toml`, and
`signoff/prescaler.limits.toml`, included by `signoff/prescaler.toml`). Only a run
whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

Tools: ngspice 45 with d_cosim and Icarus (ivlng), xschem, Magic (the
prescaler's layout script), Icarus Verilog, Verilator, Yosys, Python 3 with
NumPy, and the SKY130 PDK under `$PDK_ROOT` (sky130A). `make layout-plot` redraws
the layout's PNG with the klayout module of `$PYTHON_EXE`, outside CI.
