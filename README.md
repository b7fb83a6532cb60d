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

All figures come from schematics (transistors with junction areas and estimated
wire loads); nothing is drawn yet and the model is not built, so no figure comes
from an extracted layout or the model. Each row is the worst value at the corner,
over both temperature ends where the row runs at both and over the mismatch
samples where it has them.

Figures from `signoff run signoff/pll.toml` in `make test` on a clean clone
(2026-12-21, 49 minutes in all). "-" marks a row that runs at typical only.

| row | limit | tt | ss | ff | bench, run |
|---|---|---|---|---|---|
| dco_reach_low | at most 0.8 GHz | 0.509 | 0.383 | 0.693 | dco |
| dco_reach_high | at least 1.2 GHz | 1.550 | 1.289 | 1.823 | dco |
| dco_band_overlap | at least 20 % | 77.0 | 68.4 | 81.0 | dco |
| div_counts | 0 miscounts | 0 | 0 | 0 | div |
| div_band_low | at most 0.7 GHz | 0.511 | 0.514 | 0.511 | div |
| div_band_high | at least 1.35 GHz | 2.066 | 1.661 | 2.130 | div |
| div_band_low_mismatch | at most 0.7 GHz | 0.520 (10 samples) | - | - | div |
| caldiv_counts | 0 miscounts | 0 | 0 | 0 | caldiv |
| tdc_mid_code | -1 to 1 LSB | 0.06 | -0.35 | 0.18 | tdc |
| tdc_mid_code_mismatch | -1 to 1 LSB | 0.12 (10 samples) | - | - | tdc |
| tdc_saturation | 0 code errors | 0 | 0 | 0 | tdc |
| tdc_arbiter_sign | 0 wrong signs | 0 | 0 | 0 | tdc |
| tdc_dnl_mismatch | at most 0.5 LSB | **0.63** (1 of 10 samples) | - | - | tdc, not met (pending) |
| lock_transistors_tt | locked | 1 | - | - | loop |
| lock_transistors_all | locked | 1 | 1 | 1 | loop |
| ref_spur | at most -35 dBc | -46.3 | -60.0 | -47.6 | loop, ten-cycle run |
| power | at most 20 mW | 10.7 | - | - | loop, ten-cycle run: 9.2 mW analog plus the logic plan's 1.5 mW |

D, the TDC step, is 30.4, 39.1 and 24.2 ps at tt, ss and ff. In the loop bench's
settling run the lock flag rose 2.40, 1.80 and 2.32 us into the 3 us run at tt,
ss and ff. The rows of the model (agreement with the transistors, temperature
ramps, bandwidth, peaking, cold start, jitter), the logic bench, the bring-up
routine and the logic flow have no figure yet. The parts behind them are not
built.

The loop bench runs the specification's two-run form, because the 3 us loop with
every block on transistors takes two hours or more a corner. The settling run
has a behavioural DCO and dividers fitted to the transistor DCO at the corner,
with the reference buffer and TDC on transistors, and takes the 200 ps
reference step. The second run is ten reference cycles with every analog block
on transistors, started at the locked codes with the divider 100 ps late: every
divider period must count 24 DCO cycles and the DCO must speed up. `locked` is 1
when the settling run ends in lock and both of these hold. The spur and the power come from the ten-cycle run, and the
power adds the logic plan's 1.5 mW, which the flow has not measured yet.
`doc/loop_bring_up.md` tells how the loop was closed.

Every row of the specification that is not met yet, and every part not built yet,
is listed with its reason in `signoff/pending`, which CI prints.

## Commands

The typical-corner lock run, the loop bench at tt (about 22 minutes alone on the
machine, 22 to 42 minutes beside the other benches in CI):

    make lock

The tests that CI runs (netlists, logic, measurement tests, logic tests, and the
whole sign-off):

    make test

`make test` needs the project's sign-off command `signoff`, which runs every bench
at its corners and judges the figures against the specification's limits
(`signoff/pll.limits.toml`, included by `signoff/pll.toml`). Only a run whose last
line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that
failed is on the pending list.

Tools: ngspice 45 with d_cosim and Icarus (ivlng), xschem, Icarus Verilog, Yosys,
Python 3 with NumPy, and the SKY130 PDK under `$PDK_ROOT` (sky130A).
