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
row runs at both and over the mismatch samples where it has them.

Figures from `signoff run signoff/prescaler.toml` and `signoff run
signoff/pll.toml` in `make test` on a clean clone of commit 9e6b018 (2026-12-21,
43.1 minutes in all). "-" marks a row that runs at typical only. A divider edge written "at
most" or "at least" lies past what the bench's glide judges (see
`doc/blocks/prescaler.md`).

| row | limit | tt | ss | ff | bench, source |
|---|---|---|---|---|---|
| dco_reach_low | at most 0.8 GHz | 0.509 | 0.383 | 0.693 | dco, schematic, extracted prescaler as load |
| dco_reach_high | at least 1.2 GHz | 1.552 | 1.292 | 1.826 | dco, schematic, extracted prescaler as load |
| dco_band_overlap | at least 20 % | 77.1 | 68.7 | 81.1 | dco, schematic, extracted prescaler as load |
| div_counts | 0 miscounts | 0 | 0 | 0 | div, extracted prescaler |
| div_band_low | at most 0.7 GHz | at most 0.216 | at most 0.216 | at most 0.230 | div, extracted prescaler |
| div_band_high | at least 1.35 GHz | at least 2.270 | 2.054 | at least 2.316 | div, extracted prescaler |
| div_band_low_mismatch | at most 0.7 GHz | at most 0.402 (10 samples) | - | - | div, extracted prescaler |
| prescaler_band_move (project's row) | at least 20 % | 241 | 158 | 321 | div, extracted prescaler |
| prescaler_counts (signoff/prescaler.toml) | 0 miscounts | 0 | 0 | 0 | pre, extracted prescaler |
| caldiv_counts | 0 miscounts | 0 | 0 | 0 | caldiv, schematic |
| caldiv_sweep_top | at most 1 (fastest band over the caldiv sweep's top) | 0.70 | 0.55 | 0.86 | dco, schematic |
| tdc_mid_code | -1 to 1 LSB | 0.22 | -0.09 | 0.42 | tdc, schematic |
| tdc_mid_code_mismatch | -1 to 1 LSB | 0.29 (10 samples) | - | - | tdc, schematic |
| tdc_saturation | 0 code errors | 0 | 0 | 0 | tdc, schematic |
| tdc_arbiter_sign | 0 wrong signs | 0 | 0 | 0 | tdc, schematic |
| tdc_dnl_mismatch | at most 0.5 LSB | 0.27 (10 samples) | - | - | tdc, schematic |
| lock_transistors_tt | locked | 1 | - | - | loop, schematic and extracted prescaler, two-run form |
| lock_transistors_all | locked | 1 | 1 | 1 | loop, schematic and extracted prescaler, two-run form |
| ref_spur | at most -35 dBc | -43.4 | -62.5 | -48.1 | loop, schematic and extracted prescaler, run (b) |
| power | at most 20 mW | 10.9 | - | - | loop, run (b): 9.4 mW analog plus the plan's 1.5 mW for the logic |
| model_agrees | at most 20 % | 5.8 | 6.2 | 7.8 | loop against the model |
| ramp_phase_error | at most 150 ps | 46.0 | 49.1 | 92.8 | model |
| ramp_no_lol | 0 events | 0 | 0 | 0 | model |
| bandwidth | 0.6 to 1.6 MHz | 1.085 | 1.129 | 1.135 | model |
| peaking | at most 2.5 dB | 1.92 | 1.71 | 1.81 | model |
| cold_start | at most 40 us | 30.0 | 30.2 | 29.3 | model |
| jitter | at most 18 ps | 8.95 | 12.02 | 6.47 | model, estimate |
| jitter_stretch (stretch, gates nothing) | at most 12 ps | 8.95 | - | - | model, estimate |
| logic_bench | 0 failures | 0 | - | - | logic, RTL around the model |
| logic_cases | at least 6 | 13 | - | - | logic, RTL around the model |

The prescaler's layout passes DRC (the kit's KLayout deck and Magic's rules),
LVS and extraction in the same run of `signoff/prescaler.toml`, which signs off
(SIGNOFF PASS). The loop and model benches take their divider from the
extracted prescaler through their load-select probes and glides.

The model figures of the bandwidth and peaking rows are the worst of N = 16, 20
and 24 after GAIN_CAL, from the model's own response to reference phase
modulation. The cold start runs from reset at N = 16, 20 and 24, band search and
load select included. The ramps go from -40 to 125 C and back, 1 ms each, at
N = 16 and 24, with band switches. GAIN_CAL reached 1.050, 0.962 and 1.093 times the true
gain at tt, ss and ff. D, the TDC step, is 30.4, 39.2 and 24.2 ps (tdc bench).

The jitter is an estimate, not a measured random jitter: ngspice's devices are
silent in transient. The model's time-domain run takes seeded noise sequences
sized from the DCO's impulse sensitivity (charge kicks in one transient) and
device noise (`.noise` at the cycle's bias points), with the TDC's quantisation
and the dither exact. The noise budget integrates the same sources through the
loop's transfer from 10 kHz to 25 MHz. Its terms at 125 C, where the jitter is
worst, are:

| source (ps rms) | tt | ss | ff |
|---|---|---|---|
| TDC quantisation | 9.05 | 11.23 | 7.56 |
| DCO device noise | 2.89 | 2.91 | 2.72 |
| dither | 1.47 | 1.19 | 1.67 |
| reference path | 0.04 | 0.04 | 0.04 |
| TDC thermal | 0.06 | 0.07 | 0.08 |
| total | 9.62 | 11.66 | 8.21 |

The loop bench runs the specification's two-run form on the schematics and the
extracted prescaler, because the loop with every block on transistors takes
hours a corner. The ring has its
own supply VDDO with 100 pF of MIM decoupling (200 pF on VDD), and both supplies
come through a package model of 1 nH and 0.2 ohm. The bench fits the DCO at the
corner's own temperature, picks the prescaler load by the load-select rule at
that corner (R_hi at every corner), and starts every run with the bias settled.
The settling run has a behavioural DCO and dividers fitted at the corner, with
the reference buffer and TDC on transistors, and takes a 200 ps reference step.
Then two ten-cycle runs at N = 24 have every analog block on transistors: (b) in
lock, and (a) its twin with the divider 100 ps late. Every divider period of
both must count 24, and the difference (a) minus (b) must correct with the right
sign and within +-30 % of Kp c Kf. `locked` is 1 when all of this holds.
`agree_pct` compares that difference with the same pair in the model. The spur
and the power come from (b). The power adds the plan's 1.5 mW estimate for the
logic, which the flow has not measured yet (pending as `logic_power`).
`doc/loop_bring_up.md` tells how the loop was closed.

Each prescaler latch is super-dynamic: its hold pair has a tail of its own,
smaller than the read pair's, so a held value decays with the load's gain. With
R_lo the hold pair keeps 1.75 of its 2.5 tail units and a hold gain under one, so the cell
loses its held value at low input frequencies, which gives it a lower band edge.
The switch to R_hi (the whole hold tail on the higher load) moves that edge down
past the bench's 0.2 GHz glide. The project's row `prescaler_band_move` holds
this: R_lo's lower edge must lie at least 20 % above R_hi's at every corner and
both temperature ends. Load select picks R_hi wherever R_hi passes its three tests.

Every row of the specification that is not met yet, every part not built yet,
and every aim not met yet is listed with its reason in `signoff/pending`, which CI
prints.

## CPU time

Minutes of each bench in the clean-clone run above, over its corners and
samples. CI aims at 30 minutes on 8 cores and must stay under 45.

| bench | runs | minutes |
|---|---|---|
| pre (signoff/prescaler.toml) | 6 | 17 |
| dco | 6 | 24 |
| div | 16 (10 mismatch samples) | 62 |
| caldiv | 6 | 3 |
| tdc | 13 (10 mismatch samples) | 79 |
| loop | 3 | 92 (30, 29 and 33 a corner) |
| model | 3 | 32 (10, 11 and 11 a corner) |
| logic | 1 | 2 |

The deck benches' figures are the wall minutes of their runs, which ran one
thread each on a loaded machine; the loop, model and logic benches print their
own CPU minutes. The logic's Icarus tests take another 10 CPU minutes beside
the sign-off. In all the run took 43.1 minutes (about 320 CPU minutes summed
from the table), under the 45-minute ceiling and over the 30-minute aim
(pending as `ci_time`). `signoff/prescaler.toml` runs first, in 4 minutes,
because its fault check copies the build, which is small before the loop runs.
The loop benches start about 17 minutes into the run of `signoff/pll.toml`,
after the block benches, and take 18 to 20 minutes of wall time each. The
TDC bench took the most time (79 minutes over its 13 runs), then the loop bench
(92 CPU minutes).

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
