# lyse-tick

lyse-tick is an all-digital integer-N PLL for SKY130 at 1.8 V. It makes the 0.8 to
1.2 GHz transmit clock of a serial link from a 50 MHz reference, in 50 MHz steps
(N = 16 to 24), and is meant to hold lock while the die drifts from -40 to 125 C
with the supply at 1.8 V +-5 %. It drives the serializer's 200 fF clock load and
reports a lock flag and a loss-of-lock flag.

The loop is a three-stage ring DCO with MIM coarse bands and a tristate fine bank,
a divider that stands on a super-dynamic 4/5 prescaler with switched res_high_po
loads, a 16-stage flash TDC with an early/late arbiter, and a proportional-integral
filter in SystemVerilog with a sigma-delta dither on the fine word.

## Block diagram

```
 REF_IN --[refbuf]--+-- ref_clk ------------------------------------> logic (ref domain, 50 MHz)
 (50 ohm, 1 pF pad) +--[tdc: 8-stage replica]-- stop                     |
                                                  |                      |
 div_clk --+--> [tdc: 16 inverter stages -> 16 StrongARM flops] -- q ---->|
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

RESULTS_TABLE

Every row of the specification that is not met yet, and every part not built yet,
is listed with its reason in `signoff/pending`, which CI prints.

## Commands

The typical-corner transistor lock run (the closed loop at tt, about LOOP_MINUTES
minutes):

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
