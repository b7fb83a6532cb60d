# Model

The model is the real logic (`rtl/`, every file but `pll_cosim.sv`) closed
around real-number SystemVerilog models of the analog blocks, built with
Verilator (`--binary --timing`, timescale 1ns/1fs). Each block model is a few
equations with parameters measured on the block's own bench at the corner, so
the loop dynamics, the calibrations and the noise come out of the logic as it
is written, not out of a loop equation. The same build serves the model bench,
the logic bench, and the spur sweep and step pair of the loop bench.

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
| `model/response.py` | tone sets sized from the loop's error transfer, and the bandwidth and peaking of averaged responses |
| `model/run.py` | `build`, `figures` and the command line |
| `model/spur.py` | the reference tone over the fine word's fraction, in lock with the noise off |
| `model/pair.py` | the model's answer to the loop bench's transistor pair |
| `model/plot_cold_start.py` | the cold-start plot |

## Block equations

Temperature enters every block the same way: each parameter is measured at
both ends of the range, and the model interpolates linearly in between,
`p(T) = p_lo + (p_hi - p_lo) (T - T_lo) / (T_hi - T_lo)`. The testbench moves
T at every reference edge during a ramp.

**DCO.** The bank bits give `band = 31 - units`. With `s_b(fine)` the fine
curve of band b and `u_b` the sum of the dither units that are on,

    f = f0[b] + (f127[b] - f0[b]) (s_b(fine) + u_b / 127)

where `f0` and `f127` are the band tables at fine 0 and 127 and each dither
unit (d0 and d1 about a quarter, d2 about a half) counts with its own measured
size in mean fine LSBs of band b. The curve is the share of
f(127) - f(0) that the DCO bench reads at codes 0, 15, 16, 31, 32 and so on up
to 112 and 127, and the model draws straight lines between those codes. Each
run of 16 codes that share their upper three bits is then a line, and the step
across each carry between the runs (15/16, 31/32 and so on) is the measured one.
We read the curve rather than one weight a bit because the bank's frequency is a
nonlinear function of the total drive of the bits that are on, so a sum of
single-bit steps puts a false step of several LSB at the major carries (see the
failure note on the fine superposition).

The curve and the three dither units, each switched on alone, are measured at
the curve bands, the bands that band search picks for 0.8, 1.0 and 1.2 GHz at
each temperature end, so at both ends of every ramp and at the lock band of
N = 24 at either end. A band between two curve bands takes the straight line
between their curves and between their units, and a band outside them the
nearest. At tt these were bands 14, 15, 21, 22, 25 and 26, for example: a ramp
at N = 24 that moves between bands 26 and 25 runs on measured curves all the
way. The units' share of the mean fine step falls with the band (by about a
third from band 16 to band 31 at ss), so units measured at one band do not
serve another: scaled from band 16 to band 26 at tt they made the four quarters
1.18 mean steps against 1.05 on transistors (the third attempt record of
model_agrees).

The ring keeps the absolute time of its next edge in a real and adds half a
period at each edge, so the 1 fs rounding of each delay never accumulates (at
1.2 GHz the error stays below 1 fs). A code change acts at the next half period
(under 0.42 ns at 1.2 GHz). White FM adds `sqrt(c h) n` to each half period h
(n a unit Gaussian), which gives an rms period jitter of `sqrt(c t)` over a
time t. The 1/f^3 phase noise `S_phi = k / f^3` at 1.2 GHz is a fractional
frequency noise `S_y = k / (1.2 GHz^2 f)`, made from 13 first-order sections
with poles three to a decade from 1 kHz to 10 MHz, each of variance
`k ln(10^(1/3)) / 1.2 GHz^2` and updated every 16 cycles. Below 1 kHz the
flicker is flat, which the loop suppresses anyway. A free-running DCO with the
tt noise terms of `tests/cases/model_tt.json` (1.42 GHz, 100,000 edges of the
divided output) gave a phase noise within 2 dB of
`2 c f0^2 / f^2 + k (f0 / 1.2 GHz)^2 / f^3` (as S_phi) from 10 kHz to 10 MHz.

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

**TDC.** Bit k of the line reads high when div_clk was high at the stop edge
plus the bit's threshold `T_k`, the phase error at the TDC's ports at which the
TDC bench's bit falls. On a line whose every step is D this is
`T_k = (7.5 - k + offset) D`, which gives `c = clamp(round(offset - e/D), -8, 8)`
for `e = t_div - t_stop`. The model takes the sixteen measured thresholds
instead, so code 0 is as wide as the circuit makes it (`T_7 - T_8`, 0.90 to 1.06
D on the nominal tt circuit at the two ends, 0.77 to 1.05 D over ten mismatch
samples at 27 C) and every other code too. A divider pulse that has passed the
whole line reads as no edge at all, as in the circuit. A pulse shorter than
`pulse_s` is not resolved. The arbiter reads early when a divider edge came
between the previous falling stop edge and 5D after this rising one (the TDC
bench puts the flip at about 150 ps, 5D at tt). The thermal jitter of the line
and the divider shifts every divider edge of one sample by one Gaussian draw. q
and late change 1.5 ns after the stop edge.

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
| `dco.curve_bands` | the bands where the fine curve and the dither units are read | |
| `dco.fine_codes` | the 16 codes where the fine curve is read | |
| `dco.fine_curve` | share of f(127) - f(0) at each of those codes, a curve for each curve band at each end; rises from 0 to 1 | DCO bench |
| `dco.dither_lsb` | d0, d1 and d2 in mean fine LSBs, each measured alone, for each curve band at each end | DCO bench |
| `caldiv.fmin_hz`, `fmax_hz` | range where the /8 counts right | caldiv bench |
| `divider.hi`, `divider.lo` | input window of the prescaler with R_hi and R_lo | divider bench |
| `tdc.step_s`, `offset_lsb`, `pulse_s` | D, mid-code offset, least pulse the line resolves | TDC bench |
| `tdc.thresholds_s` | the phase error at which each of the 16 bits falls, bit 0 the latest | TDC bench |
| `tdc_mismatch` | at tt, the thresholds, D and offset of the mismatch sample recorded as worst for the jitter, at 27 C | TDC bench on that sample |
| `noise.dco_white_c_s` | white FM constant c | noise budget |
| `noise.dco_flicker_hz3` | k of `S_phi = k / f^3` at 1.2 GHz | noise budget |
| `noise.ref_jitter_s`, `tdc_jitter_s` | rms jitter of a reference edge and of a TDC sample | noise budget |

Sets in the earlier forms still read. One curve and one dither unit an end, or
one unit a curve band, came from the cell whose three units were one fine step
each, and each of d0, d1 and d2 takes that unit's size. A set without curve
bands but with `dco.dither_bands` (one curve, the three units at bands 16 and
31) reads as those two curve bands, each with that curve. A set without
thresholds is taken as a line whose every step is D.

The model corners in `tests/cases/` come from `tests/cases/model_cases.py`,
which types in the figures that the block notes record for the schematic
runs: each end of the DCO table (band 0 at fine 0, band 31 at fine 127) with
the band period linear in the band code between them, as equal capacitor
units give; the fine range from the measured fine step near 1.2 GHz; the fine
curve of the model bench's DCO sweep at tt (band 16, each temperature end) at
every corner, as the one curve band; D at the corner's own temperature and
scaled by the ring's drift at the other end, with every step D; the divider windows of the divider bench. The reference
buffer delay is an estimate and the noise terms are the architecture's design
targets (white FM for -95 dBc/Hz at 1 MHz, a 1/f^3 corner at 300 kHz, 0.5 ps on
a reference edge and 1 ps on a TDC sample), not measurements. Each file says so
in its first field. Seven more sets are made from them for the logic bench:
`top_low` (fastest band 1.15 GHz at fine 127), `top_edge` (fastest band
1.22 GHz at fine 127), `bottom_edge` (slowest band 0.78 GHz at fine 0 at
125 C), `bottom_high` (slowest band 0.85 GHz at fine 0), `no_load` (both loads
stop at 1.1 GHz), `low_probe` (both loads start at 0.635 GHz, above band
search's first probe at ss and 125 C) and `rlo` (R_hi stops at 1.1 GHz, under
the test band nearest 1.45 GHz, at ss).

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
| phase modulation | the reference pad moved by 21 tones at prime bins of a 2048-cycle record (0.12 to 4 MHz), sized from the loop's error transfer (below), for 5 records |
| ramp | -40 to 125 C and back (or the other way), 1 ms a leg, after a cold start at the first temperature |
| ramp, then phase modulation (`ramp_first=1`) | a cold start at one end, one 1 ms leg to the other end, 200 cycles to settle there, then the phase modulation |
| step (`mode=step`) | manual mode with presets, the TDC held at code 0 and then the reference held low; a second run places the reference against the divider edges found by the first |
| output edges (`dco_cycles`, `dco_edges`) | in lock, the time of every DCO edge over a number of reference cycles into a file of its own, with the integrator's word at both ends |
| DCO offset (`offset_hz`) | the DCO moved by a fixed frequency for the whole run, so that a chosen fine word sits on the target |
| kick | a reference phase jump in lock, then a wait for the relock |
| GAIN_CAL offset | a DCO frequency offset from GAIN_CAL's first cycle |

`figures(params, folder, jitter_params)` runs, two at a time (one thread each):

| runs | N | seeds | what they give |
|---|---|---|---|
| ramps from -40 C and from 125 C | 16, 24 | 1 to 10 | `ramp_phase_ps`, `ramp_lol_events` |
| cold start at the corner's temperature (tt 27 C, ss 125 C, ff -40 C), then the phase modulation | 16, 20, 24 | 1 to 4 | the response after the cold start |
| a ramp from each end to the other, then the phase modulation | 16, 20, 24 | 1 to 4 | the response at both ends of a ramp |
| cold start at the corner's temperature, then the jitter record | 16, 20, 24 | 1 to 3 | `jitter_ps` |

That is 85 runs a corner, and every one starts cold, so `lock_time_us` and
`gaincal_ratio` are the worst over all of them, at the corner's temperature and
at both ends. `jitter_params`, when given, serves the jitter runs (at tt, the
TDC of the recorded mismatch sample). It returns the worst of each figure and
the entries of every run, which the model bench prints as the scatter: least,
median and worst with its seed, N and start. From the command line:

    python3 model/run.py figures tests/cases/model_tt.json build/model/tt

`build(folder)` runs `make build/model/pll_model`, which Verilates the model
and the logic (`-O2`) when a source is newer than the binary, and returns the
binary's path. `make test` builds it before the sign-off, so the corners that
start together find it up to date, and a file lock keeps two callers from
building at once all the same. A failed build raises and fails the bench. The
run folder gets `model_build.txt` with the path of the binary it used.

## Measurements

| figure | how |
|---|---|
| `lock_time_us` | reset release to the first cycle with LOCK high, worst N |
| `bw_mhz`, `peaking_db` | response = DFT of the divider phase (against the unmodulated reference grid) over DFT of the applied modulation, at the tone bins, summed over records 2 to 5 of each run and averaged (complex) over the four realisations of a place; the -3 dB point interpolated in log frequency where the response first falls through -3 dB, peaking the largest gain; of the nine places (three N, after the cold start and at both ends of a ramp) the bandwidth nearest its limits (by ratio), and the largest peaking |
| `jitter_ps` | divider edge against the reference grid, detrended, Hann-windowed, one-sided spectrum summed from 10 kHz to 25 MHz, worst of N and seeds |
| `ramp_phase_ps` | largest divider-minus-reference error over the 40 ramps; a cycle without a divider edge within half a period counts as 10 ns |
| `ramp_lol_events` | cycles where LOCK fell or LOL rose, summed over the ramps |
| `gaincal_ratio` | `Kp Kf T / (f0 D)` over 0.085, with Kp as the filter holds it at lock and Kf, f0 and D the model's own at the locked word and temperature; the one farthest from 1 |

Kf is the mean slope over one LSB either side of the locked fine word, with
the fraction on the dither. Each measurement has tests in
`tests/test_model_*.py`.

**Tones.** The TDC reads the modulation through the error transfer
`1 / (1 + L)`, which passes the tones above the bandwidth whole and peaks a
little above 1 there. 21 tones of 0.6 D each were 1.94 D rms and reached 5.8 D
peak at the TDC, which saturated it at ff. Each realisation now has its own
phases, drawn from its seed and then lowered in crest by clipping rounds on the
error at the design gain, and all its tones one amplitude, chosen so that the
error stays within 3.5 D at every loop gain from 0.5 to 1.7 times the design's
and every latency from 1.1 to 2 cycles. That leaves half a step to the
quantiser inside +-4 D, and the tones come out at 0.38 to 0.42 D. In the runs
of the results below the code reached 4 at most. The response
measurement fails on any saturated code or any cycle with LOCK low in its
window, and the bench prints the saturated codes, the cycles out of lock and the
largest code of every response run.

The records of one run repeat almost exactly, because the loop's noise is a
small part of D, so the quantiser's distortion lands on the same bins in every
record and more records of one tone set do not average it out (see the failure
note on the single tone set). The response is therefore the mean of four
realisations, each with its own phases. The bandwidth also depends on the tones'
size, because the quantiser is not linear. On the block parameters of a tt run
of the model bench at revision 81be202 (one curve band, every TDC step D), four
realisations sized for 2, 3.5 and 5 D gave 1.29, 1.18 and 1.13 MHz at N = 20
after a cold start, 2.13, 1.77 and 1.62 MHz at N = 24 after a ramp from 125 to
-40 C, and 0.94, 0.97 and 0.99 MHz at N = 24 after a cold start. The bench uses
3.5 D, the largest size that keeps inside +-4 D.

## Logic bench

`python3 benches/logic_bench.py` builds the model once and runs the cases
below, then prints `cases = N` and `failures = M`. A case that fails prints
what it saw. `--ramps tt,ss` runs only the ramp case, on the named sets.

| case | what must happen |
|---|---|
| cold_start_tt, _ss, _ff | tt N = 20 at 27 C, ss N = 24 at 125 C, ff N = 16 at -40 C: LOCK within 40 us of reset, no error, GAIN_CAL within 15 % of the design gain, STEP_CAL saturates the TDC at most 2 cycles in a row |
| first_probe_outside | `low_probe` at N = 24, 125 C: band search's first probe is below the divider's window, and the start still locks with the divider inside its window in the closed loop |
| temperature_ramp | ff, seeds 1 to 10, N = 16 and 24, round trips of two 1 ms legs from -40 C and from 125 C (40 ramps): no LOL, phase error within 150 ps and at most 2 saturated codes in a row in every ramp, the band moved by tracking in one at least; prints least, median and worst with its seed |
| load_select_r_lo | `rlo` at N = 16, 125 C: load select refuses R_hi and picks R_lo, LOCK within 40 us, held 2500 cycles on R_lo with no LOL and the divider inside its window |
| band_search_fails | `top_low` at N = 24: error 2, no lock |
| band_search_top_edge | `top_edge` at N = 24, 125 C: 1.2 GHz needs fine near 112 of the fastest band, and the start locks with no error 2 |
| band_search_bottom_edge | `bottom_edge` at N = 16, 125 C: 0.8 GHz needs fine near 12 of band 0, and the start locks with no error |
| band_search_below | `bottom_high` at N = 16, 125 C: error 3, no lock |
| load_select_fails | `no_load` at N = 24: error 4, no lock |
| gain_cal_stalls | tt, N = 20, a residual frequency error of 1.5 k from GAIN_CAL's first cycle: error 8, no lock |
| lol_relock | tt, N = 24, a 5 ns reference phase jump in lock: LOL, relock with the band unchanged, no error 5 |
| reset_icarus | `tests/rtl/tb_reset.sv` in Icarus: PASS, no FAIL line |

## Results

Model figures on block parameters measured on the schematics (the prescaler
extracted) at each corner: `signoff sim signoff/pll.toml model --corner C`
(`benches/pll_bench.py model`), in the clean-clone run of commit 33448ff
(2026-12-22) that the README's results give. Its tt and ff figures are those of
the runs on revision accd841 alone, figure for figure. The corner's temperature for the
cold starts is 27, 125 and -40 C at tt, ss and ff. The jitter rests on the
noise estimates of the noise note, not on a measured random jitter, and at tt
on the TDC of mismatch sample 9 (code 0 1.05 D wide), the sample that
`make tdc-mismatch` recorded as worst for it.

| figure | tt | ss | ff | limit (the specification's) or target |
|---|---|---|---|---|
| ramp_phase_ps (40 ramps) | 95.0 | 125.3 | 106.5 | at most 150 |
| ramp_lol_events | 0 | 0 | 0 | 0 |
| bw_mhz (nine places) | **1.955** | 1.504 | **1.689** | 0.6 to 1.6 |
| peaking_db | 1.99 | 2.13 | 2.23 | at most 2.5 |
| lock_time_us (85 starts) | 30.7 | 31.7 | 32.2 | at most 40 |
| jitter_ps (9 runs) | 9.99 | 13.03 | 6.73 | at most 18 (12 stretch, judged at tt) |
| gaincal_ratio | 1.056 | 0.913 | 1.039 | target 0.85 to 1.15 |
| saturated codes in the response runs | 0 | 0 | 0 | 0 |

Largest phase error of each ramp (ps), seeds 1 to 10, and the band moves in
each:

| corner | N = 16 from -40 C | N = 16 from 125 C | N = 24 from -40 C | N = 24 from 125 C |
|---|---|---|---|---|
| tt | 90.2 to 95.0, none | 68.1 to 78.3, none | 58.9 to 62.3, none | 31.9 to 33.2, none |
| ss | 114.2 to 120.9, none | 117.5 to 125.3, none | 73.0 to 76.2, none | 41.3 to 43.5, none |
| ff | 104.3 to 106.5, 9 to 13 | 62.3 to 73.5, none | 66.6 to 73.5, 15 to 23 | 55.5 to 84.1, 17 to 29 |

Over the 40 ramps the bench prints the least, median and worst: 31.9, 65.2 and
95.0 ps at tt (worst seed 9, N = 16 from -40 C), 41.3, 95.2 and 125.3 ps at ss
(seed 9, N = 16 from 125 C) and 55.5, 71.2 and 106.5 ps at ff (seed 3, N = 16
from -40 C). No ramp had a LOL event or a saturated code. At
ff, N = 24 from 125 C, where the tracking hop whose pulse started from code -2
gave up to 156.6 ps on revision 460c82c, the seeds read 62.1, 55.5, 59.2, 63.8,
67.9, 84.1, 60.2, 79.3, 64.8 and 60.2 ps: the hops now centre the phase before
every whole pulse. The worst ramps are now those that start cold at N = 16,
with the seeds within 8 ps of each other and, at tt and ss, no band move at all. At tt
they come from the dither: the four quarter units add up to 1.29 mean fine steps in
the 0.8 GHz bands at -40 C, so the DCO steps down at every whole code the word
crosses (see the failure note on the quarter units against the code step). At
ss every N = 16 ramp read 114 to 125 ps from either end. The run does not print
the dither units at ss, and their part in those ramps has not been looked into.

Bandwidth (MHz) and peaking (dB) at each place, each the mean of four
realisations, with the loop gain at the modulation's start over the design's:

| corner, place | N = 16 | N = 20 | N = 24 |
|---|---|---|---|
| tt, cold start | 1.317, 1.61 (1.02) | 1.094, 1.56 (1.01) | 1.141, 1.67 (1.04) |
| tt, after a ramp to -40 C | **1.955**, 1.49 (1.21) | 0.938, 1.65 (1.24) | 1.267, 1.38 (1.38) |
| tt, after a ramp to 125 C | 1.062, 1.89 (0.85) | 0.746, 1.78 (0.80) | 0.837, 1.99 (0.78) |
| ss, cold start | 1.148, 1.46 (0.94) | 0.878, 1.76 (0.99) | 1.352, 1.15 (1.00) |
| ss, after a ramp to -40 C | 1.460, 1.43 (0.90) | **1.504**, 1.38 (1.14) | 1.467, 1.25 (1.36) |
| ss, after a ramp to 125 C | 1.356, 1.46 (1.04) | 0.780, 2.13 (0.87) | 0.864, 2.09 (0.78) |
| ff, cold start | 1.375, 1.59 (1.01) | 1.314, 1.58 (1.01) | 1.114, 1.57 (0.99) |
| ff, after a ramp to -40 C | 0.879, 1.65 (1.41) | 1.539, 1.40 (1.48) | **1.689**, 1.84 (1.35) |
| ff, after a ramp to 125 C | 0.963, 2.03 (0.73) | 0.889, 1.83 (0.74) | 0.757, 2.23 (0.70) |

GAIN_CAL sets the gain at the temperature of the cold start, and nothing holds
it through the drift yet (see the failure note on the gain through the drift),
so the gain at the far end of a ramp is 0.70 to 1.48 times the design's. Every
cold start is within 0.85 to 1.15. The bandwidth leaves the specification's
band after a ramp to -40 C, at tt N = 16 (1.955 MHz, gain 1.21) and at ff
N = 24 (1.689 MHz, gain 1.35). At a gain of 1.2 to 1.5 the figure lies anywhere
from 0.9 to 2 MHz with the dither's details. On the tt parameters with the
dither units changed in the model alone, N = 16 after the ramp to -40 C read
1.41 MHz with units that add up to exactly one mean step, and with the units
scaled by 0.78 the worst place moved to N = 24 after the ramp to -40 C
(2.06 MHz, gain 1.39). The peaking stays under 2.5 dB at
every place. The code reached 4 in 5 of the 36 response runs at tt, 2 of 36
at ss and 6 of 36 at ff, and 3 in the rest.

Jitter (ps) over N = 16, 20 and 24 and seeds 1 to 3, against the noise budget
(estimates):

| corner | least | median | worst | budget: quantisation, DCO, dither, total |
|---|---|---|---|---|
| tt (mismatch sample 9) | 9.31 | 9.68 | 9.99 (seed 1, N = 24) | 9.11, 2.90, 0.31, 9.56 (125 C) |
| ss | 12.08 | 12.49 | 13.03 (seed 1, N = 24) | 11.34, 2.92, 0.22, 11.72 (125 C) |
| ff | 6.29 | 6.40 | 6.73 (seed 1, N = 24) | 6.70, 2.74, 0.36, 7.24 (125 C) |

The budget's quantisation term is the width of code 0 over sqrt(12); at tt it
is the mismatch sample's 1.05 D at 27 C. Over the ten samples of the record the
model's jitter follows the width of code 0: 6.74 ps at 0.77 D (sample 1), 9.5
to 9.7 ps at 1.05 D (samples 6, 9 and 10), on revision 460c82c. The dither
term fell from 1.50 to 0.31 ps at tt with the quarter units.

The fine curve and the dither units were read at bands 14, 15, 21, 22, 25 and
26 at tt and 2, 5, 11, 15, 18 and 21 at ff. The quarter units d0 and d1 came
out 0.26 to 0.32 mean LSB at -40 C and 0.20 to 0.27 at 125 C at tt (0.27 to
0.34 and 0.20 to 0.29 at ff), and d2 within 10 % of d0 + d1 at every curve
band. Their four quarters add up to 1.11 to 1.29 mean LSB at -40 C and 0.82 to
1.06 at 125 C at tt (1.10 to 1.33 and 0.84 to 1.12 at ff), the largest in the
slowest curve bands.

CPU minutes as the bench prints them (every process, Python included). The
runs on accd841 had the machine to themselves. In the clean-clone run the
whole sign-off ran beside them, with the machine's load at 13 to 15 on 8
cores, and the same work took two to three times the CPU minutes.

| run | DCO | divider and caldiv | TDC | noise | model runs | all |
|---|---|---|---|---|---|---|
| tt, accd841 alone | 2.7 | 1.8 | 6.5 (three searches) | 1.2 | 5.1 | 17.3 |
| ff, accd841 alone | 2.5 | 1.6 | 3.2 | 1.5 | 3.6 | 12.5 |
| tt, clean clone | 7.5 | 5.7 | 17.2 | 2.2 | 6.9 | 39.4 |
| ss, clean clone | 6.1 | 5.5 | 12.5 | 2.8 | 7.3 | 34.2 |
| ff, clean clone | 7.5 | 5.9 | 11.3 | 3.9 | 7.3 | 35.9 |

The model is built by `make build/model/pll_model` before the bench, outside
these figures. The cold start at tt is plotted in `doc/plots/cold_start_tt.png`,
from an earlier run of this bench (N = 24).

## What the model leaves out

- The fine curve is read at the curve bands, and a band between them is a
  straight line between their curves. Inside each run of 16 codes the curve is
  a straight line, so the smaller carries (7/8, 3/4 and so on) step like their
  neighbours.
- The band tables are straight lines in temperature between -40 and 125 C.
- The arbiter's exact flip point, and the TDC's thresholds between the two
  temperature ends other than on a straight line.
- Supply noise, the reference spur and the power.
- The settling of a band switch inside the bank, and any delay from a logic
  output to the DCO beyond the next half period.
- The divider's own delay and its jitter apart from `tdc_jitter_s`, and the
  counters' start-up state after div_rst.
- Frequency pushing by the supply, and the temperature of the logic.
