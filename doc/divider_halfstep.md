# Halved-step reruns

Written by `make divider-halfstep` (`meas/halfstep.py`) from the runs of commit a549270; regenerate, do not edit.
Each bench ran once at its own time step and once with every step halved (stepscale = 0.5), extracted prescaler.

### div, tt, -40 C

| figure | own step | halved step |
|---|---|---|
| load_selected | 0 | 0 |
| miscounts | 0 | 0 |
| fin_min_ghz | 0.3095 | 0.3095 |
| fin_max_ghz | 1.45 | 1.45 |
| band_move_pct | 133.8 | 133.8 |
| rhi_fmin_ghz | 0.3095 | 0.3095 |
| rlo_fmin_ghz | 0.7531 | 0.7532 |
| rlo_fmin_n23_ghz | 0.7531 | 0.7532 |
| row div_band_high | met on the schematic | met on the schematic |
| row div_band_low | met on the schematic | met on the schematic |
| row div_counts | met on the schematic | met on the schematic |
| row prescaler_band_move | met on the schematic | met on the schematic |

Same verdict: yes.

### pre, tt, -40 C

| figure | own step | halved step |
|---|---|---|
| load_selected | 0 | 0 |
| miscounts | 0 | 0 |
| rlo_miscounts | 0 | 0 |
| row prescaler_counts | met | met |
| row prescaler_rlo_counts | met | met |

Same verdict: yes.

### div, ss, -40 C

| figure | own step | halved step |
|---|---|---|
| load_selected | 0 | 0 |
| miscounts | 0 | 0 |
| fin_min_ghz | 0.3095 | 0.3095 |
| fin_max_ghz | 1.45 | 1.45 |
| band_move_pct | 41.79 | 41.79 |
| rhi_fmin_ghz | 0.3095 | 0.3095 |
| rlo_fmin_ghz | 0.5983 | 0.5983 |
| rlo_fmin_n23_ghz | 0.5634 | 0.5635 |
| row div_band_high | met on the schematic | met on the schematic |
| row div_band_low | met on the schematic | met on the schematic |
| row div_counts | met on the schematic | met on the schematic |
| row prescaler_band_move | met on the schematic | met on the schematic |

Same verdict: yes.

### pre, ss, -40 C

| figure | own step | halved step |
|---|---|---|
| load_selected | 0 | 0 |
| miscounts | 0 | 0 |
| rlo_miscounts | 0 | 0 |
| row prescaler_counts | met | met |
| row prescaler_rlo_counts | met | met |

Same verdict: yes.

### div, ff, 125 C

| figure | own step | halved step |
|---|---|---|
| load_selected | 0 | 0 |
| miscounts | 0 | 0 |
| fin_min_ghz | 0.3158 | 0.3158 |
| fin_max_ghz | 1.45 | 1.45 |
| band_move_pct | 212.4 | 212.4 |
| rhi_fmin_ghz | 0.3158 | 0.3158 |
| rlo_fmin_ghz | 1.09 | 1.09 |
| rlo_fmin_n23_ghz | 1.09 | 1.09 |
| row div_band_high | met on the schematic | met on the schematic |
| row div_band_low | met on the schematic | met on the schematic |
| row div_counts | met on the schematic | met on the schematic |
| row prescaler_band_move | met on the schematic | met on the schematic |

Same verdict: yes.

### pre, ff, 125 C

| figure | own step | halved step |
|---|---|---|
| load_selected | 0 | 0 |
| miscounts | 0 | 0 |
| rlo_miscounts | 0 | 0 |
| row prescaler_counts | met | met |
| row prescaler_rlo_counts | met | met |

Same verdict: yes.
