# Corner crossings

CI runs three corners that move process, supply, temperature and the kit's
resistors and capacitors together: tt at 1.8 V, ss at 1.71 V with high passives
and ff at 1.89 V with low ones, each at both temperature ends for the block
rows. The specification's ranges also allow the combinations in between, and a
block can fail at one of those while passing all three corners. We run each
block's shortest bench once at four of them, outside CI, with `make crossings`.
It runs `benches/crossings.sh`, which calls `signoff sim` on
`benches/crossings.toml`. That configuration includes `signoff/pll.toml` whole,
so the benches, cells and rows are the ones CI uses, and adds the four corners
below.

| crossing | process | supply | temperature | resistors and capacitors |
|---|---|---|---|---|
| ss_cold | ss | 1.71 V | -40 C | high |
| ff_hot_low | ff | 1.71 V | 125 C | low |
| ss_low_rc | ss | 1.71 V | 125 C | low |
| ff_high_rc | ff | 1.89 V | -40 C | high |

ss_cold is CI's ss corner at its cold end, which the DCO, divider and caldiv rows
already run, so for those benches it repeats CI. It is new for the TDC, whose
rows run at the corner's own temperature only. The two passive crossings keep
their process corner's supply and temperature and swap the passives.

## Results

Every figure is from one run for each line, made with `signoff sim
benches/crossings.toml BENCH --corner CROSSING --at temp=T --samples 0`. The
divider rows are on the extracted prescaler. The DCO, caldiv and TDC rows are on
the schematics with estimated wire loads, run before the prescaler was drawn
(the DCO bench's prescaler load was its schematic then). The rows are judged against the specification's
limits by signoff. Every row was met at every crossing.

| crossing | bench | figures | rows | CPU (min) |
|---|---|---|---|---|
| ss_cold | dco | f lowest 0.363 GHz, f highest 1.331 GHz, overlap 69.0 %, fine / step 2.87 | met | 4.5 |
| ss_cold | div | R_hi selected, 0 miscounts, band at most 0.214 to at least 2.075 GHz; R_lo 0.552 to 2.126 GHz, band move 158 % | met | 8.0 |
| ss_cold | caldiv | 0 miscounts in 61 periods, 0.2 to 2.4 GHz | met | 0.35 |
| ss_cold | tdc | mid code 0.66 LSB, 0 code errors, 0 wrong signs, step 38.0 ps, DNL 0.13 LSB | met | 11.8 |
| ff_hot_low | dco | f lowest 0.541 GHz, f highest 1.549 GHz, overlap 80.7 %, fine / step 4.39 | met | 2.8 |
| ff_hot_low | div | R_hi selected, 0 miscounts, band at most 0.216 to at least 2.270 GHz; R_lo 1.193 to at least 2.213 GHz, band move 451 % | met | 7.8 |
| ff_hot_low | caldiv | 0 miscounts in 63 periods, 0.2 to 2.4 GHz | met | 0.28 |
| ff_hot_low | tdc | mid code 0.28 LSB, 0 code errors, 0 wrong signs, step 29.3 ps, DNL 0.07 LSB | met | 8.2 |
| ss_low_rc | dco | f lowest 0.473 GHz, f highest 1.293 GHz, overlap 75.4 %, fine / step 3.70 | met | 4.3 |
| ss_low_rc | div | R_hi selected, 0 miscounts, band at most 0.216 to at least 2.270 GHz; R_lo 0.884 to at least 2.303 GHz, band move 308 % | met | 7.6 |
| ss_low_rc | caldiv | 0 miscounts in 61 periods, 0.2 to 2.4 GHz | met | 0.31 |
| ss_low_rc | tdc | mid code 0.05 LSB, 0 code errors, 0 wrong signs, step 39.0 ps, DNL 0.07 LSB | met | 10.1 |
| ff_high_rc | dco | f lowest 0.559 GHz, f highest 2.073 GHz, overlap 78.6 %, fine / step 3.79 | met | 4.2 |
| ff_high_rc | div | R_hi selected, 0 miscounts, band at most 0.230 to 1.934 GHz; R_lo 0.808 to at least 2.303 GHz, band move 251 % | met | 9.2 |
| ff_high_rc | caldiv | 0 miscounts in 63 periods, 0.2 to 2.4 GHz | met | 0.36 |
| ff_high_rc | tdc | mid code 0.52 LSB, 0 code errors, 0 wrong signs, step 24.1 ps, DNL 0.12 LSB | met | 9.6 |

The divider rows are from the extracted prescaler, rerun with
`signoff sim benches/crossings.toml div --corner C --at temp=T --samples 0 -j 1`
after it was drawn (their CPU minutes are the wall minutes of single-thread runs
on a loaded machine). An edge written "at most" or "at least" lies past what
the bench's glide judges, so the band reaches past it. The fastest band stays below the caldiv
sweep's top at every crossing (`dco.f_highest_over_caldiv_top` at most 0.86, at
ff_high_rc). The mismatch rows were not run at the crossings.

## What the crossings show

The top band gains almost nothing from the low passives at ss_low_rc (1.293 GHz
against 1.291 GHz at CI's ss corner at 125 C), because band 31 connects no
coarse units. The low passives widen the other bands, so the least overlap
rises from 68.8 % to 75.4 %. At ff_high_rc the high capacitance slows band 0
to 0.559 GHz and raises the fine step near 1.2 GHz to 2.05 MHz, the largest of
any run so far and just above the 2.0 MHz that the fine bank was planned for.
No row bounds the fine step, but the loop's gain calibration has to cover it.

Comparing ff_hot_low with CI's ff corner at 125 C (1.89 V, low passives) gives
the ring's supply sensitivity: the frequency moves 1.6 to 1.8 % for each 1 % of
supply over every band and both fine ends (band 31 at fine 127 loses 15 %
between 1.89 and 1.71 V). The divider's tail unit rises to 25.0 uA at
ss_low_rc, where the bias resistor is low, against 18.7 uA at CI's ss corner
at 125 C.

The TDC bench and cells were being reworked alongside these runs, so its lines
hold for the TDC as it stood at the time of the run.
