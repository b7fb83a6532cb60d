# tdc_dnl_mismatch, attempt 1: switched PMOS-input StrongARM flops

**Row.** tdc_dnl_mismatch: the worst DNL of the 16 steps under device mismatch, over 10
fixed-seed samples at tt, at most 0.5 LSB.

**Design.** The TDC of the first loop (spice/tdc.spice, cells tdc_inv, tdc_sa, tdc_arb). A
line of 16 `tdc_inv` stages carries the divider edge, and each tap k goes to its own
`tdc_sa` flop. In the flop two LVT NMOS switches (0.42 um on the tap side, 0.46 um on the
vref side) open when track falls and hold the tap and vref, and a PMOS-input StrongARM
decides on the held levels when fire falls. vref is one `tdc_inv` with input and output
joined. Eight `tdc_inv` off replica stage r6 drive track, two off r8 drive fire, and the
arbiter is clocked from r8.

This cut came out of four failed ones, each with its note in doc/failures:
adjacent-tap comparison (tdc-adjacent-taps), flops on vref without switches
(tdc-decision-window), NMOS-input flops behind switches (tdc-switch-feedthrough),
and code widths that alternated until the vref-side switch was widened
(tdc-alternating-steps). The last change before the run below moved the arbiter from r6
to r8 and gave the bench's reference source 100 ps edges (tdc-middle-code).

**Bench.** benches/tdc.sp as it stood then: a pre-run for D, then five transient sweeps,
the code sweep at D/8 over +-8.5 D and D/4 out to +-12.5 D, ten arbiter points and four
leads past the divider pulse. `.option reltol=1e-4`, charge tolerance left at the
default. Command:

    signoff sim signoff/pll.toml tdc --corner tt --samples 10

**Figure.** Schematic, tt, 1.8 V, 27 C, 10 mismatch samples, read in the clean-clone CI
run whose figures are in the README.

| sample | DNL (LSB) |
|---|---|
| 4 | 0.63 |
| the other nine | 0.13 to 0.38 |

In sample 4 tap 7 read as passed 18 ps too long, so code 0 was 1.6 steps wide and code -1
0.4. A shorter hand sweep of the same sample put that threshold in place.

**Result.** Not met (0.63 LSB against 0.5 LSB).

## Re-runs of the same netlist

Re-runs of this design with the same seeds did not reproduce the CI figure sample for
sample, and showed that the figure also hung on the simulator's charge tolerance (see
attempt 2):

| run | sample | DNL (LSB) |
|---|---|---|
| bench as above, seed 4, run alone | 4 | 0.25 |
| code sweep only, `reltol=1e-3 chgtol=1e-16` | 1 | 0.63 |
| code sweep only, `reltol=1e-3 chgtol=1e-16` | 2 | 0.13 |
