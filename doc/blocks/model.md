# Model

The model is the real logic (`rtl/`, every file but `pll_cosim.sv`) closed
around real-number SystemVerilog models of the analog blocks, built with
Verilator (`--binary --timing`, timescale 1ns/1fs). Each block model is a few
equations with parameters measured on the block's own bench at the corner, so
the loop dynamics, the calibrations and the noise come out of the logic as it
is written, not out of a loop equation. The same build serves the model bench,
the logic bench and the step pair of the loop bench.

| file | what it holds |
|---|---|
| `model/model_pkg.sv` | parameter store, die temperature, seeded noise streams, assertion reporting |
| `model/refbuf_model.sv` | reference buffer delay and reference jitter |
| `model/dco_model.sv` | ring DCO: band, fine, dither, temperature, white FM and flicker |
| `model/caldiv_model.sv` | static /8 to fclk |
| `model/divider_model.sv` | 4/5 prescaler and P/S counters with a window for each load |
| `model/tdc_model.sv` | flash TDC and early/late arbiter |
| `model/model_checks.sv` | assertions on LOCK, the band and the band/fine timing |
| `model/pll_model_tb.sv` | testbench top: reference, register bus, runs, per-cycle log |
| `model/params.py` | checks a parameter set and writes the flat file the model reads |
| `model/measure.py` | figures from the run logs |
| `model/run.py` | `build`, `figures`, `step_pair` and the command line |
| `model/plot_cold_start.py` | the cold-start plot |

## Block equations

Temperature enters every block the same way: each parameter is measured at
both ends of the range, and the model interpolates linearly in between,
`p(T) = p_lo + (p_hi - p_lo) (T - T_lo) / (T_hi - T_lo)`. The testbench moves
T at every reference edge during a ramp.

**DCO.** The bank bits give `band = 31 - units`. With `s(fine)` the fine
curve and `u` the sum of the dither units that are on,

    f = f0[band] + (f127[band] - f0[band]) (s(fine) + u / 127)

where `f0` and `f127` are the band tables at fine 0 and 127 and each dither
unit (d0 and d1 about a quarter, d2 about a half) is its measured size in mean
fine LSBs, linear in the band between the two bands where it is measured. The curve is the share of f(127) - f(0) that the
DCO bench reads at codes 0, 15, 16, 31, 32 and so on up to 112 and 127, and the
model draws straight lines between those codes. Each run of 16 codes that share
their upper three bits is then a line, and the step across each carry between
the runs (15/16, 31/32 and so on) is the measured one. We read the curve rather
than one weight a bit because the bank's frequency is a nonlinear function of
the total drive of the bits that are on, so a sum of single-bit steps puts a
false step of several LSB at the major carries (see the failure note on the fine
superposition). The ring keeps the absolute time of its next edge in
a real and adds half a period at each edge, so the 1 fs rounding of each delay
never accumulates (at 1.2 GHz the error stays below 1 fs). A code change acts
at the next half period (under 0.42 ns at 1.2 GHz). White FM adds
`sqrt(c h) n` to each half period h (n a unit Gaussian), which gives an rms
period jitter of `sqrt(c t)` over a time t. The 1/f^3 phase noise
`S_phi = k / f^3` at 1.2 GHz is a fractional frequency noise `S_y = k / (1.2 GHz^2 f)`,
made from 13 first-order sections with poles three to a decade from 1 kHz to
10 MHz, each of variance `k ln(10^(1/3)) / 1.2 GHz^2` and updated every 16
cycles. Below 1 kHz the flicker is flat, which the loop suppresses anyway.
A free-running DCO with the tt noise terms of `tests/cases/model_tt.json`
(1.42 GHz, 100,000 edges of the divided output) gave a phase noise within
2 dB of `2 c f0^2 / f^2 + k (f0 / 1.2 GHz)^2 / f^3` (as S_phi) from 10 kHz to
10 MHz.

**Reference buffer.** The pad edge reaches the TDC's stop input and the
logic's clock after the measured delay, plus the reference's white jitter on
the rising edge.

**caldiv.** Each half period of fclk counts four input cycles, 0.45 ns after
the input edge. The model judges its own input by the period since the last
edge: below the measured range a half counts three cycles, above it five.

**Divider.** N = 4P + S, the first S of the P prescaler cycles divide by 5, and
div_clk is high for the first prescaler cycle (4 or 5 DCO cycles). A prescaler
cycle whose input is below the selected load's window counts one cycle short
(the held state decays), and above it one cycle long (a missed edge). While
div_rst is high the counters hold, and the first divider edge comes N cycles
after the release. The output has no delay of its own, which only moves the
locked phase.

**TDC.** The line is sampled 8D after the stop edge, so tap k reads the level
that div_clk had `(k + 1/2 - offset) D` before that instant. With
`e = t_div - t_stop` this gives `c = clamp(round(offset - e/D), -8, 8)` for an
edge inside the line, and a divider pulse that has passed the whole line reads
as no edge at all, as in the circuit. A pulse shorter than `pulse_s` is not
resolved. The arbiter reads early when a divider edge came between the
previous falling stop edge and 5D after this rising one (the TDC bench puts
the flip at about 150 ps, 5D at tt). The thermal jitter of the line and the
divider shifts every divider edge of one sample by one Gaussian draw. q and
late change 1.5 ns after the stop edge.

## Parameters

A parameter set is a JSON file in the schema that `benches/blockfit.py`
writes. `model/params.py` refuses a set with a field absent, of the wrong
shape, not finite, or of the wrong sign, naming the field. It also refuses a
fine curve whose codes do not rise from 0 to 127, whose shares do not run from
0 to 1, or that does not rise at every code, because such a DCO would not be
monotonic.

| field | meaning | measured on |
|---|---|---|
| `temps` | the two temperature ends (C) | |
| `refbuf_delay_s` | pad to TDC stop | reference buffer with the TDC as load |
| `dco.f_fine0_hz`, `dco.f_fine127_hz` | 32 bands at fine 0 and 127 | DCO bench |
| `dco.fine_codes` | the 16 codes where the fine curve is read | |
| `dco.fine_curve` | share of f(127) - f(0) at each of those codes, at band 16; rises from 0 to 1 | DCO bench |
| `dco.dither_lsb` | d0, d1 and d2 in mean fine LSBs at each of the two dither bands | DCO bench |
| `dco.dither_bands` | the two bands where the dither units are measured (16 and 31) | |
| `caldiv.fmin_hz`, `fmax_hz` | range where the /8 counts right | caldiv bench |
| `divider.hi`, `divider.lo` | input window of the prescaler with R_hi and R_lo | divider bench |
| `tdc.step_s`, `offset_lsb`, `pulse_s` | D, mid-code offset, least pulse the line resolves | TDC bench |
| `noise.dco_white_c_s` | white FM constant c | noise budget |
| `noise.dco_flicker_hz3` | k of `S_phi = k / f^3` at 1.2 GHz | noise budget |
| `noise.ref_jitter_s`, `tdc_jitter_s` | rms jitter of a reference edge and of a TDC sample | noise budget |

The model corners in `tests/cases/` come from `tests/cases/model_cases.py`,
which types in the figures that the block notes record for the schematic
runs: each end of the DCO table (band 0 at fine 0, band 31 at fine 127) with
the band period linear in the band code between them, as equal capacitor
units give; the fine range from the measured fine step near 1.2 GHz; the fine
curve of the model bench's DCO sweep at tt (band 16, each temperature end) at
every corner; D at the corner's own temperature and scaled by the ring's drift
at the other end; the divider windows of the divider bench. The reference
buffer delay is an estimate and the noise terms are the architecture's design
targets (white FM for -95 dBc/Hz at 1 MHz, a 1/f^3 corner at 300 kHz, 0.5 ps on
a reference edge and 1 ps on a TDC sample), not measurements. Each file says so
in its first field. Six more sets are made from them for the logic bench:
`top_low` (fastest band 1.15 GHz at fine 127), `top_edge` (fastest band
1.22 GHz at fine 127), `bottom_edge` (slowest band 0.78 GHz at fine 0 at
125 C), `bottom_high` (slowest band 0.85 GHz at fine 0), `no_load` (both loads
stop at 1.1 GHz) and `low_probe` (both loads start at 0.635 GHz, above band
search's first probe at ss and 125 C).

## Fine curve against the transistors

The curve is read at band 16 only, so we checked the model's f(code) at two
other bands and temperatures against transistor runs. Those runs step the code
through the DCO sweep's own deck (a kit buffer on every pin), 16 cycles a
code. The model's values are those of `band_frequency` in `model/params.py`
on the parameters of the model bench's run at tt below. The SystemVerilog
model computes the same f(code): in that run's three cold starts, the Kf it
logged at lock agreed with `band_frequency` to the six digits printed.

Steps between neighbouring codes at tt, 27 C, band 14 (MHz). The transistors'
mean LSB of this band is 1.187 MHz.

| codes | sweep deck | sweep deck, 32 cycles a code | analog top | pins on ideal sources | model |
|---|---|---|---|---|---|
| 60 to 61 | 1.159 | 1.154 | 1.133 | 1.164 | 1.210 |
| 61 to 62 | 1.160 | 1.168 | 1.154 | 1.150 | 1.210 |
| 62 to 63 | 1.151 | 1.148 | 1.161 | 1.157 | 1.210 |
| 63 to 64 | 1.302 | 1.301 | 1.315 | 1.551 | 1.325 |
| 64 to 65 | 1.150 | 1.151 | 1.119 | 1.142 | 1.148 |
| 65 to 66 | 1.139 | 1.147 | 1.149 | 1.130 | 1.148 |
| 66 to 67 | 1.145 | 1.125 | 1.156 | 1.135 | 1.148 |

At the carry from 63 to 64 the model is within 0.03 MHz of the sweep deck and
of the analog top (`spice/pll_analog.spice`, whose pins have kit buffers of
their own). With the pins held by ideal sources the bank steps 1.55 MHz there,
0.2 LSB more, because the bit-6 pin then stands still while the ring pulls on
it. The model follows the buffered pins, as on the chip. Elsewhere the model
steps about 0.05 MHz more than the transistors, because the band tables are
straight lines in temperature and make band 14 1.5 % wider at 27 C. Over codes
0 to 127 (21 codes) the model's share of f(127) - f(0) is within 0.36 % of the
transistors'.

At tt, 125 C, band 26 (mean LSB 1.630 MHz), the share is within 0.86 % over 24
codes from 0 to 127. The steps at the carries 79/80 and 111/112 are 1.70 and
1.58 MHz in the model against 1.53 and 1.33 MHz on transistors, 0.11 and 0.15
LSB more. Part of that is band 16's own carries, which are larger than band
26's, and part is the sweep's numerical noise (below). Codes 76 to 83
otherwise agree within 0.06 MHz.

The curve also carries the numerical noise of the sweep. Two sweeps at tt that
differ only in the length of the curve steps (eight cycles, then six) gave
carry steps that differ by up to 0.06 LSB and bands above band 16 that differ
by up to 2.5e-4.

## Assertions

Each stops the run with its time and values, and the run then fails.

| assertion | rule |
|---|---|
| `lock_on_saturated` | LOCK never rises on the edge after a saturated TDC code |
| `band_after_lock` | after the first lock of a start, the band bits change only while LOCK is high |
| `band_on_fclk` | the band bits change only on an fclk edge |
| `band_with_fine` | in the closed loop, a band move comes with a fine change on the same fclk edge |
| `divider_window` | while the loop runs on the divider (not in IDLE, RESET, BIAS, BAND_SEARCH, LOAD_SELECT, FINE_FLL, HALT, nor with div_rst high), every prescaler cycle is inside the selected load's window |
| `dco_frequency` | the DCO stays between 0.1 and 10 GHz |

A run also fails when it reaches its limit of simulated time, or when its log
stops before the end mark.

## Runs

The testbench reads its run from plusargs and writes one line per reference
cycle: the pad and stop times, the divider-minus-reference error, the TDC code,
LOCK, LOL, the error code, band, load, fine, the sequencer state and the
temperature. Marks in the log divide it into the parts below.

| run | what happens |
|---|---|
| cold start (`mode=auto`) | reset released with the reference running, then CTRL = 0, NDIV = N, CTRL = enable and track, through the register bus; waits for LOCK at most 5000 cycles |
| jitter | 32768 cycles in lock with every noise source on |
| phase modulation | the reference pad moved by 21 tones at prime bins of a 2048-cycle record (0.12 to 4 MHz), each 0.6 D, Schroeder phases, for 16 records |
| ramp | -40 to 125 C and back (or the other way), 1 ms a leg, after a cold start at the first temperature |
| step (`mode=step`) | the linear DCO of the loop bench's fit, manual mode with presets, the TDC held at code 0 and then the reference held low; a second run places the reference against the divider edges found by the first |
| kick | a reference phase jump in lock, then a wait for the relock |
| GAIN_CAL offset | a DCO frequency offset from GAIN_CAL's first cycle |

`figures(params, folder, seed)` runs the cold start at N = 16, 20 and 24 at
the corner's temperature (tt 27 C, ss 125 C, ff -40 C), each followed by its
jitter record and its phase modulation, and the four ramps at N = 16 and 24
from each end, three runs at a time. It returns the worst of each figure and a
`details` entry per run. `step_pair(fit, folder)` returns the phase errors of
the two step runs. From the command line:

    python3 model/run.py figures tests/cases/model_tt.json build/model/tt
    python3 model/run.py step FIT.json build/model/step

`build(folder)` keeps one build for each set of sources in `build/model_builds`,
named by a digest of the Verilator options and every source file, and a lock
lets one process build while the others wait. The three corners of the model
bench, the logic bench and the loop bench's step pair then share one build,
which costs about two CPU minutes. The run folder gets `model_build.txt` with
the path of the binary it used.

## Measurements

| figure | how |
|---|---|
| `lock_time_us` | reset release to the first cycle with LOCK high, worst N |
| `bw_mhz`, `peaking_db` | response = DFT of the divider phase (against the unmodulated reference grid) over DFT of the applied modulation, at the tone bins, summed over records 2 to 16; the -3 dB point interpolated in log frequency where the response first falls through -3 dB, peaking the largest gain; the bandwidth of the three N nearest its limits (by ratio), the largest peaking |
| `jitter_ps` | divider edge against the reference grid, detrended, Hann-windowed, one-sided spectrum summed from 10 kHz to 25 MHz, worst N |
| `ramp_phase_ps` | largest divider-minus-reference error over the ramps; a cycle without a divider edge within half a period counts as 10 ns |
| `ramp_lol_events` | cycles where LOCK fell or LOL rose, summed over the ramps |
| `gaincal_ratio` | `Kp Kf T / (f0 D)` over 0.085, with Kp as the filter holds it at lock and Kf, f0 and D the model's own at the locked word and temperature; the one farthest from 1 |

Kf is the mean slope over one LSB either side of the locked fine word, with
the fraction on the dither. Each measurement has tests in
`tests/test_model_*.py`. As a check of the method, a manual-mode run at tt,
N = 24, with the reset gains and no noise gave 1.03 MHz and 1.80 dB, and the
sampled-loop H(z) with the same gain (a = 0.081) and a latency of 1.83 cycles
gives 1.02 MHz and 1.80 dB.

## Logic bench

`python3 benches/logic_bench.py` builds the model once and runs the cases
below, then prints `cases = N` and `failures = M`. A case that fails prints
what it saw.

| case | what must happen |
|---|---|
| cold_start_tt, _ss, _ff | tt N = 20 at 27 C, ss N = 24 at 125 C, ff N = 16 at -40 C: LOCK within 40 us of reset, no error, GAIN_CAL within 15 % of the design gain, STEP_CAL saturates the TDC at most 2 cycles in a row |
| first_probe_outside | `low_probe` at N = 24, 125 C: band search's first probe is below the divider's window, and the start still locks with the divider inside its window in the closed loop |
| temperature_ramp | ff, N = 24, -40 to 125 C in 1 ms: no LOL, phase error within 150 ps, the band moves by tracking, at most 2 saturated codes in a row |
| band_search_fails | `top_low` at N = 24: error 2, no lock |
| band_search_top_edge | `top_edge` at N = 24, 125 C: 1.2 GHz needs fine near 112 of the fastest band, and the start locks with no error 2 |
| band_search_bottom_edge | `bottom_edge` at N = 16, 125 C: 0.8 GHz needs fine near 12 of band 0, and the start locks with no error |
| band_search_below | `bottom_high` at N = 16, 125 C: error 3, no lock |
| load_select_fails | `no_load` at N = 24: error 4, no lock |
| gain_cal_stalls | tt, N = 20, a residual frequency error of 1.5 k from GAIN_CAL's first cycle: error 8, no lock |
| lol_relock | tt, N = 24, a 5 ns reference phase jump in lock: LOL, relock with the band unchanged, no error 5 |
| reset_icarus | `tests/rtl/tb_reset.sv` in Icarus: PASS, no FAIL line |

## Results

Model figures on block parameters measured on the schematics at each corner:
`signoff sim signoff/pll.toml model --corner C` (`benches/pll_bench.py model`),
seed 1, on this revision of the model and the logic. The corner's
temperature for the cold starts is 27, 125 and -40 C at tt, ss and ff. The
jitter rests on the noise estimates of the noise note, not on a measured random
jitter.

| figure | tt | ss | ff | limit (the specification's) or target |
|---|---|---|---|---|
| ramp_phase_ps | 47.9 | 50.2 | **10000** | at most 150 |
| ramp_lol_events | 0 | 0 | **1** | 0 |
| bw_mhz | 1.092 | 1.054 | 1.202 | 0.6 to 1.6 |
| peaking_db | 1.80 | 1.80 | 1.75 | at most 2.5 |
| lock_time_us | 29.9 | 30.4 | 30.3 | at most 40 |
| jitter_ps | 8.82 | 12.08 | 6.50 | at most 18 (12 stretch, judged at tt) |
| gaincal_ratio | 1.058 | 0.985 | 1.114 | target 0.85 to 1.15 |
| STEP_CAL saturated codes in a row, worst N | 0 | 0 | 0 | target at most 2 |

Each N on its own (bandwidth in MHz, peaking in dB, lock time in us, jitter in
ps):

| corner | N = 16 | N = 20 | N = 24 |
|---|---|---|---|
| tt | 1.092, 1.80, 28.9, 8.34 | 1.065, 1.62, 29.6, 8.30 | 1.034, 1.73, 29.9, 8.82 |
| ss | 1.023, 1.80, 29.6, 11.23 | 1.054, 1.62, 30.4, 11.29 | 1.047, 1.70, 29.2, 12.08 |
| ff | 1.202, 1.66, 30.3, 6.18 | 1.045, 1.75, 28.4, 6.50 | 1.031, 1.69, 29.3, 6.36 |

Largest phase error of each ramp (ps) and the band moves in it:

| corner | N = 16 from -40 C | N = 16 from 125 C | N = 24 from -40 C | N = 24 from 125 C |
|---|---|---|---|---|
| tt | 40.4, none | 40.0, none | 47.9, none | 38.8, none |
| ss | 50.2, none | 47.2, none | 44.0, none | 43.9, none |
| ff | 115.8, 9 | 41.9, none | 124.5, 9 | no edge, 11 |

At tt and ss the fine range holds the drift. At ff the ramps move the band, and
the ramp at N = 24 from 125 C loses lock at -15.6 C. Tracking moves from band 21
at fine 16 to band 20 on a stored step of 19 LSB, where the model's DCO needs
15.6, so the step is 3.4 LSB (7.7 MHz) too large. The hop's first pulse, one reference cycle
long, slips past the TDC's range while the loop is frozen for the hop, and the
fourth saturated code sets LOL. The relock at band 21 takes 10.8 us and ends
with no error code. The stored steps are predicted
from the steps that STEP_CAL learns near mid code, but at ff the bank's step
is about 1.2 mean LSB below fine 16 and 0.8 above 112, as the transistors give
it. The ramps from -40 C show the same at the moves up near fine 112, where the
first pulse is 4 to 5 LSB off and reads 4 or 5 codes, which gives their 116 and
125 ps. With seeds 2, 3 and 4 the ramp at N = 24 from 125 C held lock but
reached 131, 153 and 172 ps. The cause is in the logic (see the failure note on
the ff ramp).

The tt run took 19.5 CPU minutes (16.2 for the block measurements and the
noise, 1.9 for the model's build) and 10.2 minutes of wall time; ss took 13.1 and 6.9, and ff
14.7 and 9.1, both on the build of the tt run. Other simulations shared the
machine (a load of 4 to 7 on 8 cores).

The cold start at tt is plotted in `doc/plots/cold_start_tt.png` (N = 24,
from the tt run above). The figures of earlier runs on the parameter sets of
`tests/cases/`, with an older logic, are superseded by this table.

## What the model leaves out

- The fine curve is read at band 16 and serves every band, and inside each run
  of 16 codes it is a straight line, so the smaller carries (7/8, 3/4 and so
  on) step like their neighbours.
- The band tables are straight lines in temperature between -40 and 125 C.
- Per-tap thresholds of the TDC (its DNL) and the arbiter's exact flip point;
  every step is D.
- Supply noise, the reference spur and the power.
- The settling of a band switch inside the bank, and any delay from a logic
  output to the DCO beyond the next half period.
- The divider's own delay and its jitter apart from `tdc_jitter_s`, and the
  counters' start-up state after div_rst.
- Frequency pushing by the supply, and the temperature of the logic.
