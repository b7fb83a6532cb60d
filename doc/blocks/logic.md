# Logic

The logic closes the loop around the TDC and the DCO. On every reference edge it
decodes the TDC into a signed code, runs the proportional-integral filter and
hands a new fine word to the DCO. A sigma-delta modulator clocked by fclk turns
the fraction of that word into on/off pulses of three dither units. A sequencer
starts the ring and the divider, switches the loop gear, declares lock and
loss of lock, and a small register file sets N, the band, the load and the
gains. Band search, load select, the fine FLL, step calibration and band
tracking are not in this version; the band and the load come from the BAND and
LOAD registers.

The sources are in `rtl/`, one module a file. `pll_ctrl` is the synthesised
top; `pll_cosim` wraps it for ngspice and is kept out of synthesis.

| module | what it does |
|---|---|
| `pll_ctrl` | top: resets, TDC capture, coarse bank decode, outputs |
| `pll_regs` | register file and error code |
| `tdc_decode` | q and late to the signed code |
| `pll_filter` | PI filter, integrator, gear |
| `pll_dither` | fine word into fclk, sigma-delta and unit rotation |
| `pll_fcount` | fclk counter, Gray-coded into the reference domain |
| `pll_lock` | acquisition, lock window with its fclk count, loss of lock |
| `pll_seq` | sequencer, LOCK, LOL, errors 5 and 7 |
| `pll_sync`, `pll_reset_sync` | two-flop synchroniser, reset synchroniser |
| `pll_cosim` | d_cosim wrapper for the transistor loop deck |

## Clocks and resets

`ref_clk` (50 MHz) runs the registers, the filter, the lock detector and the
sequencer. `fclk` is the DCO divided by 8 (100 to 150 MHz in lock, up to about
360 MHz in the fastest band) and runs the frequency counter, the fine word
output and the dither. The two clocks are asynchronous. `rst_n` is asserted
asynchronously and released on the second edge of each clock by its own
synchroniser, so the fclk side stays in reset until the ring runs. All outputs
take their reset values as soon as `rst_n` falls, without a clock.

| crossing | how |
|---|---|
| fine word, ref to fclk | ring of four registers written every reference edge, 2-bit Gray write pointer through a two-flop synchroniser |
| fclk count, fclk to ref | 10-bit Gray register, two-flop synchroniser, decoded in the reference domain |
| q, late into ref | decoded and captured on the falling edge of `ref_clk`, no synchroniser (see below) |

A single toggled register would not do for the fine word. Two flops and a
metastable first stage take up to four fclk periods, 40 ns at 100 MHz, and the
word changes every 20 ns. In the ring a slot stays still for three reference
cycles after the pointer leaves it, which covers any fclk above 50 MHz.

## TDC capture and filter timing

The TDC's flops are clocked by the delayed reference and hold their outputs for
the cycle, so q and late are stable well before the falling edge of
`ref_clk`. The logic decodes them ahead of the falling edge and captures the
code there. The filter updates on the next rising edge, and the new fine word
is written into the crossing ring on that same edge. It reaches the DCO two to
three fclk periods later, integer part and fraction together.

| event | time after the reference edge that the TDC measured |
|---|---|
| code captured | 10 ns (falling edge) |
| filter and integrator update | 20 ns (next rising edge) |
| new fine word and dither at the DCO | 20 ns plus 2 to 3 fclk periods (13 to 20 ns at 150 MHz) |

The code is c = popcount(q) - 8, so c > 0 means that the divider leads. A line
with no tap passed or with every tap passed is saturated, and so is a line with
q[0] low and q[15] high, where the divider pulse's falling edge is inside the
line and the popcount no longer measures the rising edge. A saturated code
takes its sign from the arbiter: late = 1 gives -8, late = 0 gives +8.

## Filter

The filter works in fine LSBs at the reference rate:

u[k] = I[k] - Kp c[k], I[k+1] = I[k] - Ki c[k]

The integrator is unsigned with 7 integer and 16 fractional bits and saturates
at 0 and 128 - 2^-16. Kp is in units of 2^-7 LSB and Ki in units of 2^-16 LSB
per code step, so every increment is an exact multiple of 2^-16 LSB and no
rounding is ever needed: codes of +1 and -1 move the integrator by exactly
equal and opposite amounts (Design review of the architecture, R4). The output word is u cut to 7
integer and 8 fractional bits and clipped to 0 to 127 + 255/256. The integer
part is the fine word and the fraction goes to the dither.

In ACQUIRE the Kp increment is multiplied by 4 and the Ki increment by 16. The
gear scales increments only, so a gear change leaves the integrator and the
output word where they are.

The gains are registered together with their odd multiples, so that the code
only selects among settled values in the half cycle it has. A GAIN write
therefore acts on the update one cycle after the write.

Example: Kp = 11 (11/128 LSB) and Ki = 141 (141/65536 LSB, Kp/40). A code of +7
lowers the output word by 77/128 LSB at once and the integrator by 987/65536
LSB for good. At Kf = 1.5 MHz per LSB and 1.2 GHz, one LSB held for a
reference cycle moves the divider edge by 25 ps.

## Dither

The fine word crosses into fclk whole. There a first-order sigma-delta adds
the 8-bit fraction into an 8-bit accumulator on every fclk edge, and each
carry turns on the next of the three dither units for one fclk period (unit
0, 1, 2, 0 and so on). At most one unit is on, and the mean over 256 fclk
periods equals the fraction.

## Lock and loss of lock

In LOCK_WAIT the lock detector counts consecutive codes with |c| <= 1 that are
not saturated. On the edge that uses the 64th such code, the fclk count over
the same 64 reference cycles is compared with 8N: in lock fclk = N f_ref / 8,
so the window holds exactly 8N fclk periods. Within one count, LOCK rises.
Otherwise error 7 is set and a new window starts at once. This catches a
divider that lost a swallow and locked one channel off. Every verdict includes
the code of the edge it is made on, so LOCK never rises on a saturated code.
After reset the window waits four cycles for the Gray count pipeline.

In LOCKED, loss of lock is declared on the edge whose code is the fourth
saturated code within the last 8 codes, or the 32nd consecutive code with
|c| > 4 (a saturated code counts as 8). LOL is then set and stays set until
CTRL bit 3 is written with 1, LOCK falls, and the band register ignores
writes until LOCK is high again. Automatic mode relocks through ALIGN, ACQUIRE
and LOCK_WAIT, manual mode through LOCK_WAIT alone, both with the integrator
kept and the band unchanged.

## Sequencer

| state | dco_en | div_rst | filter | leaves | to |
|---|---|---|---|---|---|
| IDLE | 0 | 1 | integrator preset from FINE | enable = 1 | RESET, or LOCK_WAIT if manual |
| RESET | 0 | 1 | preset from FINE | after 4 cycles | BIAS |
| BIAS | 1 | 1 | preset from FINE | after 100 cycles (2 us) | ALIGN |
| ALIGN | 1 | 1, then 0 | holds | after 2 cycles | ACQUIRE |
| ACQUIRE | 1 | 0 | runs at x4 / x16 | 16 consecutive codes with abs(c) <= 2, none saturated | LOCK_WAIT |
| LOCK_WAIT | 1 | 0 | runs at nominal gains | 64 consecutive codes with abs(c) <= 1, none saturated, and the right fclk count | LOCKED |
| LOCKED | 1 | 0 | runs at nominal gains | loss of lock | ALIGN, or LOCK_WAIT if manual |

Any state goes to IDLE on the edge after enable is cleared. ALIGN releases the
divider on the rising edge into its second cycle, and the filter holds through
ALIGN because the first divider edge comes about N DCO periods after the
release. Error 5 is set when LOCK has not risen 5000 reference cycles (100 us)
after entering ACQUIRE (automatic) or LOCK_WAIT (manual); the loop keeps
trying. Outputs are registered from the next state.

Manual mode (CTRL.manual = 1) goes from IDLE straight to LOCK_WAIT at nominal
gains with the integrator preset from FINE, and releases the divider without
resetting the ring or the divider first. With CTRL reset to enable and manual,
the logic is in LOCK_WAIT from reset and drives the preset band, load and fine
word from the moment `rst_n` falls.

## Registers

The bus is synchronous to `ref_clk`. A write takes effect on the rising edge
with `reg_we` high; `reg_rdata` shows the register at `reg_addr` in the same
cycle. Every reset value is a parameter of `pll_ctrl`; the values below are the
defaults, which leave the loop disabled.

| addr | name | bits | reset | notes |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] manual, [2] track enable, [3] clear LOL | 0x0000 | bit 3 acts on a write of 1 and reads 0; track enable has no function yet |
| 1 | NDIV | [4:0] N | 20 | 16..24 only, and only while disabled |
| 2 | BAND | [4:0] band | 16 | ignored while the band is held after a loss of lock |
| 3 | GAIN | [7:0] Kp, [15:8] Ki | 0x8D0B | Kp in 2^-7 LSB, Ki in 2^-16 LSB per code step |
| 4 | FINE | [14:0] word in 1/256 LSB | 0x4000 (64.0) | integrator preset |
| 5 | LOAD | [0] load_sel | 0 | 0 = R_hi, 1 = R_lo |
| 6 | STATUS | see below | | read only |

| STATUS bits | meaning |
|---|---|
| [0] | lock |
| [1] | lol |
| [2] | busy (not IDLE and not LOCKED) |
| [3] | cal_done, 0 until the calibrations exist |
| [7:4] | error code |
| [12:8] | band driven |
| [13] | load_sel driven |

The error code holds the last error until the next start (a CTRL write that
sets enable while it is clear) or the next accepted NDIV write.

| code | meaning |
|---|---|
| 1 | NDIV write outside 16..24, refused, nothing changed |
| 2, 3, 4 | reserved for the calibrations |
| 5 | no lock within 5000 reference cycles of entering ACQUIRE or LOCK_WAIT |
| 6 | NDIV written while enabled, refused, nothing changed |
| 7 | lock window with an fclk count more than one away from 8N |

## Outputs to the analog side

| port | meaning |
|---|---|
| band_t[6:0], band_m[1:0] | coarse bank: 31 - band units connected, band_t[k] = 1 for k < units[2:0], band_m = units[4:3] |
| fine[6:0] | fine word, from fclk registers |
| dith[2:0] | dither units, one at a time, from fclk registers |
| load_sel | divider load, from LOAD |
| p[2:0], s[1:0] | N = 4P + S from NDIV |
| div_rst | holds the divider counters |
| dco_en | ring on |
| lock, lol | flags |
| code_used, error | monitors: the code of the last filter update, and the error code |

## Cosim wrapper

`pll_cosim` has one input vector and two output vectors, because the ivlng
shim in ngspice 45 handles no port wider than 32 bits (a 33-bit port left
every output at 0). d_cosim lists each port from its top bit down, in port
order, so the instance line reads
`[rst_n q15 .. q0 late fclk ref_clk] [err3 .. err0 c4 .. c0 lol lock dco_en div_rst s1 s0 p2 p1 p0 load_sel dith2 .. dith0 fine6 .. fine0 band_m1 band_m0 band_t6 .. band_t0]`.

| din | signal | mon, dout | signal |
|---|---|---|---|
| 0 | ref_clk | mon[4:0] | code_used, signed |
| 1 | fclk | mon[8:5] | error |
| 2 | late | dout[6:0] | band_t |
| 18:3 | q[15:0] | dout[8:7] | band_m |
| 19 | rst_n | dout[15:9] | fine |
| | | dout[18:16] | dith |
| | | dout[19] | load_sel |
| | | dout[22:20] | p |
| | | dout[24:23] | s |
| | | dout[25] | div_rst |
| | | dout[26] | dco_en |
| | | dout[27] | lock |
| | | dout[28] | lol |

The parameters CTRL_RESET, NDIV_RESET, BAND_RESET, GAIN_RESET, FINE_RESET and
LOAD_RESET pass to the register reset values. Their defaults are the loop
deck's start: manual and enabled (0x0003), N = 24, band 16, GAIN 0x8D0B, fine
64.0, R_hi. Another preset is compiled in with, for example,
`iverilog -P pll_cosim.BAND_RESET=12`. The register bus is tied off.

The shim sets the inputs before any Verilog process runs, so a reset held low
from time 0 makes no edge. The wrapper adds its own 1 ps reset pulse, and the
preset outputs are valid from 1 ps whatever the deck does with `rst_n`.

The model line must name the compiled file with its extension (without it,
vvp cannot open the file and d_cosim sees no ports), best as an absolute path.
Set the delay too, because d_cosim's default output delay is 1 ns:

```
.model logic d_cosim simulation="ivlng" sim_args=["/path/to/build/rtl/pll_cosim.vvp"] delay=10p
```

## Timing

The paths that need care are:

- q and late to the falling-edge capture: popcount and decode in the first
  half cycle, after the TDC's own settling (about 8D plus the sense amplifier).
- falling-edge capture to the rising edge: gain select, the two additions, the
  clip and the integrator load, in half a reference period.
- the fclk loop of the accumulator with the slot read, in one fclk period.
- slot registers to the fclk registers: written at least one fclk period
  before their pointer arrives, so one fclk period is the bound.
- the Gray count register into the reference domain: bit skew under one fclk
  period.

A pre-layout check (Yosys mapping to sky130_fd_sc_hd, OpenSTA, ideal clocks,
no sizing or buffering, q and late arriving 2 ns after the reference edge)
gave the slack below. At the slow corner the reference path is held up by
two unbuffered nets of fanout 22 and 23, and the recovery miss is the
unbuffered reset net; the flow's repair is expected to take these.

| Liberty | fclk period | reference paths | fclk paths | reset recovery |
|---|---|---|---|---|
| tt_025C_1v80 | 2.78 ns | +3.82 ns | -0.71 ns | +0.31 ns |
| ss_100C_1v60 | 6.67 ns | -3.12 ns | -0.39 ns | -5.27 ns |
| ff_n40C_1v95 | 2.78 ns | +5.84 ns | +0.61 ns | +1.85 ns |

The 360 MHz fclk of the fastest band does not fit the slow Liberty; at that
corner the ring does not reach it either, so the flow should take the fclk
period per corner from the DCO bench.

## Synthesis

`yosys -p 'read_slang <rtl/*.sv but pll_cosim> --top pll_ctrl; synth -top pll_ctrl'`
builds with no error and no warning from the reader, no latch and no problem
from `check`: 2163 generic cells, of which 381 are flip-flops. Mapped to
sky130_fd_sc_hd at tt with the flow's Kogge-Stone adders it is 1834 cells and
18,900 um^2, half of it flip-flops.

## Tests

`make -C tests/rtl` builds every `tests/rtl/tb_*.sv` with all of `rtl/` in
Icarus and runs it. A bench fails on any FAIL line, an X or Z on a watched
output at a reference edge after reset, a missing PASS summary or a simulator
error.

| bench | what it checks |
|---|---|
| tb_reset | every output known from the first edge after reset, with the product reset values, an automatic-start preset, the wrapper's presets and a stopped fclk; 3000 cycles of random TDC input; reset asserted mid-run |
| tb_filter | +1 and -1 at Ki = 1 cancel exactly at both gears; a gear change moves neither the word nor the integrator; 20000 random codes, gains and gears against an integer model; clipping at both ends; hold |
| tb_regs | reset values, read back, NDIV 15, 25, 0 and 272 refused with error 1, 16..24 accepted with P and S, a write while enabled refused with error 6, errors cleared by a start |
| tb_lock | LOCK on the 64th good code; 63 good codes then +8, -8, +-2, +-7 or the falling-edge pattern; counts 8N +- 1 accepted and 8N +- 2 refused with error 7; 20000 random codes against the rule |
| tb_decode | every q pattern with both arbiter values against the rule |
| tb_manual | the wrapper in LOCK_WAIT with its presets from the first edge, and locking at N = 24; another preset set; a manual start by register writes |
| tb_lol | 3 and 4 saturated codes in 8; abs(c) > 4 for 31 and 32 cycles; LOL sticky, cleared by CTRL bit 3; band frozen after a loss of lock and free again in lock; relock in both modes with the integrator kept |
| tb_seq | state order and durations from enable, ring and divider controls, the x4 / x16 gear, ACQUIRE and LOCK_WAIT exits, error 5 in both modes |
| tb_fclk | fine word crossing, dither mean, one unit at a time and rotation, and the fclk count, at 100, 150 and 360 MHz |
| tb_loop | behavioural DCO (1.2 GHz at fine 64.0, 1.5 MHz per LSB), divider (N = 24) and TDC (D = 28 ps) around the logic at Kp = 11/128, Ki = Kp/40: a 200 ps reference step from the preset lock, the same step in lock, an automatic start 6 MHz low, and a divider one channel off (error 7, no lock) |

In the closed loop the phase error comes inside one TDC step 18 cycles after
the 200 ps step and LOCK rises 121 cycles after reset. Over the next 200
cycles the phase error stays within 15.8 ps (7.2 ps rms). The automatic start
6 MHz low locks 228 cycles (4.6 us) after the enable write.
