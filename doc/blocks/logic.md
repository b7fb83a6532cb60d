# Logic

The logic closes the loop around the TDC and the DCO and calibrates the
analog blocks it drives. On every reference cycle it decodes the TDC into a
signed code, runs the proportional-integral filter and hands the DCO a new
fine word, whose fraction a sigma-delta modulator on fclk turns into pulses of
three dither units. At a cold start it finds the coarse band, picks the
divider load, sets the fine word and the loop gains, and learns the step to
each neighbouring band. In lock it watches for loss of lock and moves the band
when temperature drift pushes the fine word out of the middle of its range.

The sources are in `rtl/`, one module a file. `pll_ctrl` is the synthesised
top; `pll_cosim` wraps it for ngspice and is kept out of synthesis.

| module | what it does |
|---|---|
| `pll_ctrl` | top: resets, TDC capture, band, load and divider controls, GAIN from the calibrations, muxes between them |
| `pll_regs` | register file and error code |
| `tdc_decode` | q and late to the signed code |
| `pll_filter` | PI filter, integrator, gear, jumps, hold and freeze |
| `pll_dither` | band and fine words into fclk, one-fclk pulses, quarter-LSB sigma-delta on the dither units |
| `pll_fcount` | fclk counter, Gray-coded into the reference domain |
| `pll_divcheck` | load-select check: fclk periods in 16 periods of div_clk |
| `pll_cal` | band search, load select and fine FLL |
| `pll_loopcal` | GAIN_CAL, the hops that switch the band, STEP_CAL and band tracking |
| `pll_muldiv` | serial multiplier and divider shared by both calibration modules |
| `pll_lock` | acquisition, lock window with its fclk count, loss of lock |
| `pll_seq` | sequencer, LOCK, LOL, errors 5 and 7 |
| `pll_sync`, `pll_reset_sync` | two-flop synchroniser, reset synchroniser |
| `pll_cosim` | d_cosim wrapper for the transistor loop deck |

## Clocks and resets

`ref_clk` (50 MHz) runs the registers, the filter, the calibrations and the
sequencer. `fclk` is the DCO divided by 8 by the static `caldiv` (45 to
260 MHz over the bands and corners, 100 to 150 MHz in lock) and runs the
frequency counter, the DCO word registers, the dither and the fclk side of the
load-select check. `div_clk` is the divider output and only clocks a 5-bit
counter in `pll_divcheck`. The three clocks are asynchronous. `rst_n` is
asserted asynchronously and released on the second edge of each clock by its
own synchroniser. Every output takes its reset value as soon as `rst_n` falls,
without a clock.

| crossing | how |
|---|---|
| band, fine word and short flag, ref to fclk | ring of four slots written on the falling edge of `ref_clk`, 2-bit Gray write pointer through a two-flop synchroniser |
| fclk count, fclk to ref | 10-bit Gray register, two-flop synchroniser, decoded in the reference domain |
| div_clk count, div_clk to fclk | 5-bit Gray register, two-flop synchroniser |
| load-select request and answer, ref to fclk and back | toggles through two-flop synchronisers, the answer held until the next request |
| q, late into ref | decoded and captured on the falling edge of `ref_clk`, no synchroniser |

A slot stays still for three reference cycles after the write pointer leaves
it, which covers the synchroniser for any fclk above 50 MHz. A single toggled
register would not do, because a slow fclk needs up to four of its periods to
take a word that changes every 20 ns.

## TDC capture and filter timing

The TDC's flops are clocked by the delayed reference and hold their outputs
for the cycle, so q and late are stable from about 2 ns after the rising edge
of `ref_clk`. The logic decodes them, computes the filter update and writes
the new word into a slot, all on the falling edge that captures the code
(design review of the architecture, V1). The word reaches the DCO two to three
fclk periods after that edge, so the delay from the reference edge to the DCO
is 0.5 + (2 to 3) 8/N cycles: 1.2 to 1.5 at N = 24 and 1.5 to 2.0 at N = 16.

The code is c = popcount(q) - 8, so c > 0 means that the divider leads. A
line with no tap passed or with every tap passed is saturated, and so is a
line with q[0] low and q[15] high, where the divider pulse's falling edge is
inside the line. A saturated code takes its sign from the arbiter: late = 1
gives -8 and late = 0 gives +8.

## Filter

The filter works in fine LSBs at the reference rate:

u[k] = I[k] + A[k] - Kp c[k], I[k+1] = I[k] + J[k] - Ki c[k]

A is an amount in 1/64 LSB that the calibrations add to the word, and J is
the same amount when it also jumps the integrator, which happens only with a
band switch. Outside the calibrations A is zero. The integrator is unsigned
with 7 integer and 16 fractional bits and saturates at 0 and 128 - 2^-16.
Every increment is an exact multiple of 2^-16 LSB, so codes of +1 and -1 move
the integrator by exactly equal and opposite amounts (design review of the
architecture, R4). The output word is u rounded to the nearest 1/256 LSB
(halves round up) and clipped to 0 to 127 + 255/256. Its integer part is the
fine word and its fraction goes to the dither.

The acquisition gear multiplies the Kp increment by 2 and the Ki increment by
4. The gear scales increments only, so a gear change moves neither the
integrator nor the output word.

Two modes take the filter off the live code. A held filter (ALIGN, GAIN_CAL
and the hops of STEP_CAL) keeps the integrator and gives its rounded value
plus A, with no proportional term. A frozen filter (the hops of tracking)
gives the word the loop had on average and ramps its integrator at the
loop's average slope. While it runs live, the filter keeps a running mean of
its output word over about 16 updates (in 2^-12 LSB) and of its integrator
step over about 32 (in 2^-21 LSB). Frozen, the integrator moves by the mean
step on every update, and the word is the integrator plus the offset that
the mean word had over it at the freeze, advanced by 16 mean steps for the
mean's lag, plus A.

The means are there because the loop wanders inside one TDC code. On any one
update the word is up to the proportional term of a code off the frequency
the loop holds on average, and the integrator's step is a whole code's
worth while the drift needs a fraction of it. An earlier freeze on the mean
code rounded to a whole code set the frozen slope about 7 times the drift
at ss and slid the phase 5 ps a cycle (failure note on a frozen word and
the loop's wander). A frozen filter that follows a drift which turns during
the hop is still off, and the hop gives up then (see Tracking hops).

The gains and their odd multiples are registered on the rising edge, so the
late code only selects among settled values, and a GAIN write acts from the
next falling edge on.

### GAIN encoding

| GAIN bits | gain | unit | range |
|---|---|---|---|
| [7:0] | Kp | 2^-9 fine LSB a code step | 0 to 0.498 |
| [15:8] | Ki | 2^-15 fine LSB a code step | 0 to 0.0078 |

Over the calibrated range (Kp from 0.08 to 0.25 LSB, Ki = Kp/40) the Kp code
is at least 41 and the Ki code at least 65, so rounding to the nearest code
stays within 1.2 % and 0.8 %.

The design loop gain is a = Kp Kf T / (f0 D) = 0.085 with Ki = Kp/40, where Kf
is the fine step in Hz, T the reference period, f0 the output frequency and D
the TDC step. A bench that sets the gains itself writes

    Kp code = round(512 x 0.085 f0 D / (Kf T))
    Ki code = round(32768 x Kp / 40), Kp the unrounded value
    GAIN = Ki code x 256 + Kp code

For example, f0 = 1.2 GHz, D = 30.4 ps, Kf = 1.7 MHz and T = 20 ns give
Kp = 0.0912 LSB, codes 47 and 75, and GAIN = 0x4B2F. The reset value 0x4E31
(Kp 49/512, Ki 78/32768) is a = 0.085 at 1.2 GHz, Kf = 1.5 MHz and D = 28 ps.

The calibrations hand `pll_ctrl` Kp in 2^-13 LSB. It writes the Kp code
rounded from that, and the Ki code as 51/512 of it, rounded, which is Kp/40
within 0.4 %.

## DCO words and dither

The slot carries the 5-bit band with the 15-bit fine word, and the fclk side
decodes the band into the bank code and takes it, the fine word's fraction
and the dither from one slot on one edge. A band switch and its fine jump
therefore reach the DCO together (design review of the architecture, V8).
The bank connects 31 - band capacitor units, two binary parts (band_m, 8 and
16 units) and seven thermometer units (band_t), so the band code rises with
frequency.

A slot can be marked short. The fclk side then gives it out for one fclk
period only, and gives the slot before it again until the next slot
arrives. The hops use this for a first pulse shorter than a reference cycle
and exact in length, because a pulse written into one slot and taken back in
the next lasts one reference cycle only to within one fclk period (failure
note on hop pulse lengths).

The sigma-delta works in quarter LSBs on the DCO's three dither units, d0 and
d1 of a quarter LSB and d2 of a half. The fraction's top two bits pick a pair
of adjacent levels, and a 6-bit accumulator on its other six bits adds on every
fclk edge; a carry selects the upper level of the pair for that fclk period.

| fraction bits 7:6 | lower level | upper level | unit that toggles |
|---|---|---|---|
| 00 | none (0) | d0 (1/4) | d0 |
| 01 | d0 (1/4) | d0 d1 (2/4) | d1 |
| 10 | d2 (2/4) | d2 d0 (3/4) | d0 |
| 11 | d2 d0 (3/4) | d2 d0 d1 (4/4) | d1 |

Within a pair a single quarter unit toggles, so the idle tone that the
modulator puts on the output is that of a quarter LSB, 12 dB below a whole
one. Level 2 is d0 and d1 below it and d2 above it; d2 is built as two d0
units, so the two agree closely. The mean over 64 fclk periods equals the
fraction. The choice is explained in the DCO's block note.

## Frequency counts

Band search and the FLL count fclk periods between two samples of the Gray
count that are W reference cycles apart. Every count is scaled to a 128-cycle
window, where one count is 3.125 MHz and the target f0 = 50 MHz N is 16N. A
window starts 7 cycles after the band or fine word changes: half a cycle to
the slot, up to 3.3 cycles through the synchroniser at the slowest fclk
(45 MHz), and 2 cycles of the count's own pipeline. Load select counts
differently, as described below.

## Sequencer

The sequencer runs at the reference rate. Its state is the enum `state` in
`pll_seq`, readable at register SEQ. Outputs to the analog side are registered
from the next state.

| code | state | dco_en | div_rst | filter | leaves after | to |
|---|---|---|---|---|---|---|
| 0 | IDLE | 0 | 1 | preset from FINE | enable = 1 | RESET, or LOCK_WAIT if manual |
| 1 | RESET | 0 | 1 | preset from FINE | 4 cycles | BIAS |
| 2 | BIAS | 1 | 1 | preset from FINE | 100 cycles (2 us) | BAND_SEARCH |
| 3 | BAND_SEARCH | 1 | 1 | preset by the search | the band found, or error 2 or 3 | LOAD_SELECT, or HALT |
| 4 | LOAD_SELECT | 1 | 0, S = 3 | preset at mid fine | the load chosen, or error 4 | FINE_FLL, or HALT |
| 5 | FINE_FLL | 1 | 1 | preset by the FLL | the fine word and gains | ALIGN |
| 6 | ALIGN | 1 | 1, then 0 | holds | 2 cycles | ACQUIRE |
| 7 | ACQUIRE | 1 | 0 | runs, acquisition gear | 16 codes within +-2, none saturated, after at least 200 cycles (no minimum in a relock) | GAIN_CAL, or LOCK_WAIT in a relock |
| 8 | GAIN_CAL | 1 | 0 | holds, A = +-1/2 LSB | both legs timed, or error 8 | REACQUIRE, or HALT |
| 9 | REACQUIRE | 1 | 0 | runs, acquisition gear | 16 codes within +-2, none saturated, and the counted step ready | STEP_CAL |
| 10 | STEP_CAL | 1 | 0 | runs, acquisition gear, held in the hops | every neighbour in reach visited, on the switch back | LOCK_WAIT |
| 11 | LOCK_WAIT | 1 | 0 | runs | 64 codes within +-1, none saturated, and the fclk count within one of 8N | LOCKED |
| 12 | LOCKED | 1 | 0 | runs, frozen in the hops, 2 us of acquisition gear after a band move | loss of lock | LOAD_SELECT in a relock, or LOCK_WAIT if manual |
| 13 | HALT | 0 | 1 | preset from FINE | enable = 0 | IDLE |

Any state goes to IDLE on the edge after enable is cleared, and every
calibration in progress is abandoned. ALIGN releases the divider on the
rising edge into its second cycle, so the first divider edge comes about one
reference period later, close to the reference edge. Error 5 is set when
LOCK has not risen 5000 reference cycles (100 us) after the enable or after a
loss of lock. The loop keeps trying, and software restarts it.

## Calibrations

### Band search

The search is binary over the 32 bands at mid fine (64.0), five probes from
band 16, each band taken when its count is below the target. The first three
probes count 32 cycles and the last two 64, so a search takes 262 cycles
(5.2 us). The probes bracket the target between two counted bands, and the
search takes the one whose count is nearer the target. A count's quantum
(12.5 MHz for a 32-cycle window, 6.25 MHz for a 64-cycle one) can tip that
choice towards the farther band.

The end bands are judged at their far fine code (design review of the
architecture, R9). When every probe is below the target, band 31 is counted
at fine 127 for 64 cycles, and error 2 is set only if that count is still
below the target. When every probe is above, band 0 is counted at mid fine
and then at fine 0, and error 3 is set only if the fine-0 count is still
above. Errors 2, 3, 4 and 8 stop the sequencer in HALT with the ring off.

The last two probes count 64 cycles and their bands are adjacent. The found
band is one of them, or the other neighbour of the last one, so one of the
two is always a neighbour of the found band with a 64-cycle count. The search
keeps the count of the probe before last apart, and the last probe's count as
one end of the bracket. The counted step to that neighbour, in 1/64 LSB, is
its count against the found band's mid-fine count from the FLL, divided by
the FLL's fine step. Only this one step is counted. The other comes from the
first hop of STEP_CAL.

### Load select

Each load is tested at three bands, those nearest 0.65, 1.0 and 1.45 GHz. The
bands come from the first two probes of the search (band 16 and band 8 or 24),
taking the DCO period as linear in band, which holds for a ring whose coarse
bank adds capacitance in equal units. The estimate runs on the shared serial
unit while the search finishes its last probes.

At each band the divider runs at N' = 4P + 3, P from NDIV, so the swallow acts
three times a cycle. `pll_divcheck` waits for a div_clk edge and then counts
fclk periods over exactly 16 periods of div_clk. Both ends of the window
have the same synchroniser latency, so a right divider gives 8F = 16 N' within
one count of F, that is F = 2N' +- 1, at any frequency. A divider that counts
N' + 1 gives 2N' + 2 and fails. The check gives up after 3N' fclk periods
without its 16 div_clk edges, and the reference side after 128 cycles.

The load that passes at all three bands wins. When both pass, R_hi
(load_sel = 0) wins, because it has the lower power. When neither passes at
all three, error 4 is set. With a right divider, load select takes 179 to
219 cycles (3.6 to 4.4 us) at N = 16 to 24, and 286 cycles when div_clk never
comes (tb_loadsel).

### Fine FLL

The FLL counts the found band at fine 32 and at fine 96, 128 cycles each. The
two counts give the fine step, Kf = (C96 - C32) x 3.125 MHz / 64, and the fine
word where the line through them meets the target. At a cold start it also
sets the base gains from Kf and a nominal D of 28 ps:
Kp = 0.085 f0 D / (Kf T), which is 998 N / (C96 - C32) in 2^-13 LSB, and
Ki = Kp/40. The arithmetic runs on the shared serial unit, each quotient
over as many cycles as it has bits. The FLL and its arithmetic take 304
cycles (6.1 us), and the counted step is worked out just after.

### Loop-gain calibration

GAIN_CAL runs after ACQUIRE has held the loop for at least 200 cycles, so
that the integrator holds the frequency. The integrator is frozen, Kp is
dropped, and the fine word is offset by -1/2 LSB through the dither, so the
divider edge slides later at about 0.3 to 0.6 D a cycle. When the code reaches
-7 the offset turns to +1/2 LSB, and n+ is the number of cycles from the
first code of -6 or more to the first code of +6 or more. The offset then
turns to -1/2 LSB again, and n- is the number of cycles from the first code of
+5 or less to the first code of -7 or less. Both legs cross the same two code
boundaries, 12 D apart, so the latency and the turn-around drop out.

With n = 2 / (1/n+ + 1/n-), the harmonic mean, which cancels a residual
frequency error exactly, 12 D = n k Kf T / f0 with k = 1/2 LSB, and

Kp = a k n / 12 = 58 n+ n- / (n+ + n-) in 2^-13 LSB, Ki = Kp/40

A leg that does not reach its code within 256 cycles ends the calibration
with error 8. With D = 24 to 36 ps, n is 21 to 33 cycles and the legs take 77
to 108 cycles (tb_gaincal). The product and the quotient run on the shared
serial unit while REACQUIRE starts on the base gains, and GAIN is written
about 30 cycles into it. STEP_CAL waits for that write, because its hops use
Kp.

### Hops

Every band switch in STEP_CAL and in tracking is a hop. Before the band moves
for good, the logic pulses the new band with its predicted fine jump P and
reads the phase slip of the pulse from the TDC. GAIN_CAL measured how much
fine word a slip is worth: a slip of one code a reference cycle is n/24 LSB,
which is Kp/0.085, so the slip over a pulse corrects P at once, whatever Kf
and D are (design review of the architecture, R5).

A hop runs as follows.

1. The filter is held (STEP_CAL) or frozen (tracking), and the code is read
   5 cycles later. That is the latency from a change of word to the first
   code that shows it fully: a cycle through `pll_ctrl`'s register, half a
   cycle to the slot, up to 3 fclk periods into the DCO (1.5 cycles at
   N = 16), a cycle to the TDC sample and half a cycle to its capture.
2. The phase is put back to code 0 if it is off, by A = -c x n/24 LSB for
   one cycle at the old band (a return).
3. A pulse gives the new band and the word plus P. The code 5 cycles after
   the pulse ends, less the code before it, is the slip s over the pulse
   length L, and P moves by -s n/(24 L). The reading takes one more cycle
   (stage MEASURE) before P moves. A short pulse (below) is read
   differently. A return then takes the phase back to zero unless it is
   within a code of it.
4. In STEP_CAL the next pulse is 4 times longer if the slip was within
   1 code, twice as long within 3, and as long again otherwise, up to the
   last length. A saturated code bounds nothing, so that pulse is repeated.
5. When a pulse of the last length has read within 3 codes (within 1 code in
   tracking), the band moves, the integrator jumps by P, and the filter runs
   again.

STEP_CAL's first hop and every hop of tracking start with a pulse of one
fclk period (a short slot), 8/N of a cycle, whose slip is worth N/8 times
more. A counted step 6 LSB off slips 8.2 codes in a whole cycle at D = 24 ps
and Kf = 1.97 MHz at 1.2 GHz, past the TDC's +-7, but only 2.7 codes at
N = 24 and 4.1 at N = 16 in one fclk period. The pulse lengths then go 1, 4
and 16 cycles in STEP_CAL.

A short pulse's slip is read from the code 3 cycles after the pulse is set
to the code 4 cycles after it ends. The first is the last code that the
pulse cannot reach, because the slot is written on the falling edge after
the set and the fclk side takes it two fclk periods (16/N cycles) later at
the earliest. A frozen word that is slightly off in frequency slides the
phase through the hop, and the short pulse's gain of N/8 multiplies that
slide too, so its reading takes in about 2 cycles of slide rather than 6. A
slip over a whole cycle can be read one fclk period long or short when an
fclk edge falls close to the slot's write, which is why STEP_CAL measures a
slip over 3 codes again at the same length.

A band is only entered on a word inside the fine range. When a pulse's slip
corrects P so far that the word plus P falls below 0 or above 127 + 63/64,
the hop ends there with the band unmoved and the filter released, because
the next pulse would run at a clipped word and its slip would mean nothing.
In STEP_CAL a hop that finds the phase still more than two codes off after
a return moves the band on P as it stands. A hop lasts about 60 to 100
cycles in STEP_CAL.

### Tracking hops

A tracking hop has to keep the output phase well inside the ramp's 150 ps
while it measures a step that can be 20 % off its stored value, on a slip
gain that is not the one GAIN_CAL measured. GAIN_CAL runs at the cold
start's temperature near mid fine, while tracking switches near fine 15.5
or 112.5, where the DCO's fine step is about 1.2 or 0.8 of its mean, and at
any temperature. In the model at ff, a hop at fine 15.5 after cooling from
125 C corrected its jump and its returns about 1.7 times too far. A slip of
one code is also a large step in frequency when the pulse is short: one TDC
code read over one fclk period at N = 24 is 3 codes a cycle. Tracking's
hops therefore differ from STEP_CAL's in five ways.

- Every whole pulse starts at code 0. Up to two returns a stage bring the
  phase there, and a pulse starts from code +-1 only after both.
- The short pulse is repeated while it slips more than one code. It is then
  followed by a burst of two short slots a reference cycle apart, which
  slips over 16/N of a cycle, and the burst is repeated while it slips more
  than one code. The slots are a cycle apart because the dither gives a
  short slot for one fclk period and then the slot before it, which must be
  the word to return to. Only then comes the first whole pulse, so at N = 24
  the length grows by 1.5 at most at that step instead of 3.
- Whole pulses go 1, 2, 4 and 8 cycles, and grow only after a slip within
  one code. A slip of two codes or more is measured again at the same
  length.
- A hop gain corrects the slip gain, in Q1.6 from 0.5 to 1.75. At the end
  of each stage the slip rate r (codes a cycle) is compared with the rate of
  the stage before, which the last correction should have taken to zero,
  and the gain is scaled by r_before / (r_before - r), held to 0.5 to 2 a
  stage. A stage whose predecessor slipped less than two codes is too
  coarse to judge by and leaves the gain alone. Returns and corrections use
  the hop gain. Each direction keeps its gain from one hop to the next,
  because the fine step differs between the two ends of the range, and both
  start at 1 with STEP_CAL.
- A hop gives up, with the band and the steps kept, when the phase at the
  start of a stage is 4 codes or more off or saturated, or cannot be brought
  within a code, before a pulse of the last length has been read. Moving the
  band on a jump measured only on short pulses would step the frequency by
  a few MHz. The loop then tracks live for the 100 cycles of the settling
  gear and starts a new hop. This happens when a drift turns during a hop
  or a loss of lock has just been recovered, because the frozen word then
  no longer follows the drift.

Without the hop gain, the ramp at ff, N = 24, seed 1, from 125 C lost lock
on its first move down. Without the burst, ss ramps from -40 C at N = 24
reached 149 ps, because a short pulse read one code for a true 1.8 at
D = 39 ps and the whole pulse after it slipped three (failure notes on
tracking hops at the worst-case ramp).

The four hops of three traced ramps (ff at N = 24, seed 5 from 125 C and
seed 9 from -40 C, ss at N = 24, seed 10 from -40 C) took 103 to 129
cycles, 2.1 to 2.6 us, from the freeze to the band move.

### Band steps

STEP_CAL runs at cold start only, after REACQUIRE. It lets the integrator
settle for 32 cycles, because the pull-in after GAIN_CAL leaves it a few
tenths of an LSB off, and then hops to the neighbour that the search counted,
with the counted step as P. P after the hop is that step. A second hop goes
on from there to the other neighbour, two bands, taking the other step as
equal to the first, and gives the sum of both steps. The loop returns to the
found band on the learned step as a plain switch, and STEP_CAL ends there.
The ratio of the two steps (Q2.10) is worked out meanwhile on the shared
unit.

A neighbour is visited only if it exists and its jumped word, the integrator
plus or minus the predicted step, lies inside the fine range. The found band
can sit near an end of the range, as band 31 does when it reaches the target
only near fine 127. The band below then needs a word above 127, and a loop
moved there would sit at the clip for good. When the counted neighbour is out
of reach, the other one is visited straight from the found band, on the
counted step and with a short first pulse. A neighbour whose hop ends out of
range is not learned either. An unlearned step is taken as equal to the
learned one with a ratio of 1, or as the counted step when neither neighbour
was visited. Tracking, which moves near fine 15.5 and 112.5, starts from
these and measures each step again in its own hop.

For example, in the model's top-edge set at ss and 125 C (band 31 reaches
1.22 GHz at fine 127), 1.2 GHz sits at fine 111 of band 31, where band 30
would need a word near 170. STEP_CAL skips band 30, there is no band 32, and
the loop goes on to LOCK_WAIT 37 cycles after STEP_CAL began. In the logic
bench around the model (case band_search_top_edge) the start locked in
28.8 us at band 31, fine 111 (failure note on STEP_CAL at the top band).

Around the behavioural plant, STEP_CAL takes 181 to 247 cycles (3.6 to
4.9 us) with both neighbours visited, 130 to 139 with one, 79 to 86 when its
only hop ends out of range, and 37 with none. No switch saturated a code in
tb_stepcal, with the counted step as it came (off by up to 4.9 LSB at the
three plant corners) and set 5 and 6 LSB off at D = 24 and 39 ps,
Kf = 1.33 and 1.97 MHz at 1.2 GHz and N = 16 and 24, and every learned step
came out within 0.17 MHz of the plant's.

### Lock and loss of lock

In LOCK_WAIT the lock detector counts consecutive codes within +-1 that are
not saturated. On the edge of the 64th, the fclk count over the same 64
reference cycles must be within one of 8N, which is what a locked divider
gives. LOCK then rises. Otherwise error 7 is set and a new window starts at
once, which catches a divider locked one channel off. Every verdict includes
the code of its own edge, so LOCK never rises on a saturated code.

In LOCKED, loss of lock is declared on the edge of the fourth saturated code
within the last 8 codes, or of the 32nd consecutive code beyond +-4. LOL is
then set and stays set until CTRL bit 3 is written with 1, LOCK falls, and the
band stays where it is.

The band may move after lock only while LOCK is high, so a loss of lock in
the middle of a tracking hop's pulse must not leave the pulsed band at the
DCO, nor take it back after LOCK has fallen. On the edge of the loss,
tracking stops, which ends the pulse at once and cancels a band move about
to be written. LOCK then stays high until the band sent to the slots has
stood still for three reference cycles, with no pulse out and none coming.
In lock fclk is 100 MHz or more, so a slot reaches the bank within two
cycles of its write. After that LOCK falls and the sequencer goes to its
relock as before. When no pulse is out, LOCK falls on the edge of the loss
as it always did. In tb_hop_lol, LOCK fell 6 cycles after LOL with a pulse
out, with the bank back on the band before the hop and unchanged through
the relock. The model's assertion that the band moves after lock only with
LOCK high stops a ramp with a reference jump during a pulse on the logic
before this change, and passes it on this one (failure note on a loss of
lock in the middle of a tracking pulse).

### Band tracking

Tracking runs only in LOCKED, in automatic mode, with CTRL's track bit set.
When the integrator falls below 15.5 or rises to 112.5, half a code outside
16 to 111, the middle 3/4 of the fine range, the band moves by one in a hop
with the filter frozen: up on the step stored for moves up, down on the one
for moves down. The loop then runs the acquisition gear for 100 cycles
(2 us).

The thresholds sit half a code out because the DCO's fine step is not one
dither unit everywhere. Near fine 16 the step is about 1.2 units, so a word
of 15 with the dither fully on is still short of fine 16, and a loop that
needs a frequency in that gap sits with its integrator at 16.0, with the
proportional term flipping the word across it. A word frozen there is off by
up to half the gap (0.5 MHz at ff) and slides the phase by up to 9 ps a cycle
for the whole hop. At 15.5 or 112.5 the dither alone makes the frequency and
the frozen word holds it.

Tracking never enters a band whose jumped word would leave the fine range.
The move is not started when the word plus the stored step is outside the
range, and a hop whose slip takes it outside ends with the band kept (see
Hops). The band then stays until the word is back between 16 and 111, so the
hop is not repeated on every cycle, and a drift beyond the DCO's reach ends in
loss of lock as before. With steps stored below 64 LSB, a move from below 16
or from 112 and above always starts inside the range, so only a step far
larger than stored, that is a gap between bands, stops a move.

The logic keeps four steps: to the band below and to the band above, each as
last used moving up and moving down. A move up switches near fine 112.5 and a
move down near fine 15.5, and the fine step differs along the code, so each
direction keeps its own. After a move up, P from the hop is the new
band's step down as used moving up. Its step down as used moving down is the
one kept for the band left behind. Both steps up to the next band are
predicted from them by the ratio learned at cold start. A move down mirrors
this.

Drift changes every step in LSBs, because the fine step changes with
temperature. The hop measures the step at the drift of the moment, so a
stored step only has to be close enough for the first pulse to read, and
the logic keeps no correction for drift. Around the plant, whose fine step
is in proportion to its frequency, a step first used after 5.6 % of drift was
2.0 MHz off, and the hop took it to within 0.3 MHz before the band moved.

The steps that STEP_CAL learns near mid fine are used first at the ends of
the fine range, where the DCO's step is 1.2 or 0.8 times the mean. At ff the
first move down from band 21 at fine 16 in the model's ramp from 125 C found
a stored step of 19 LSB against 15.6 needed, 7.7 MHz off, which slips about
130 ps in a whole cycle. This is why tracking's hops start with a short
pulse, which slips about 45 ps on the same error at N = 24 (failure note on
the ff ramp and a tracking hop). We kept the stored steps as they are rather
than correct them for the position of the switch, because the bend of the
bank differs with corner and temperature and the short pulse measures it
anyway.

### Relock and manual mode

After a loss of lock in automatic mode the sequencer re-tests both loads at
the current band, runs the FLL at the current band without touching GAIN,
aligns the divider, acquires and waits for lock. It neither moves the band nor
runs STEP_CAL, and the learned steps are kept. If LOCK has not risen 100 us
after the loss of lock, error 5 is set.

Manual mode (CTRL.manual = 1) takes the band, the load and the integrator
preset from BAND, LOAD and FINE, keeps GAIN, and goes from IDLE straight to
LOCK_WAIT at the nominal gear without resetting the ring or the divider. A
loss of lock returns it to LOCK_WAIT. With CTRL reset to enable and manual,
the logic is in LOCK_WAIT from reset and drives the preset band, load and
fine word from the moment `rst_n` falls.

## Cold-start time

The plan in the table is the architecture's (section Budgets). The measured
cycles are from tb_seq at N = 24 around the behavioural plant
(tests/rtl/plant.sv, a ring with 1.6 MHz a fine LSB at 1.2 GHz and
D = 28 ps), and the ranges from tb_seq, tb_gaincal, tb_loadsel and
tb_stepcal.

| step | planned (us) | cycles | us |
|---|---|---|---|
| RESET, BIAS | 2 | 104 | 2.1 |
| BAND_SEARCH | 5 | 262 | 5.2 |
| LOAD_SELECT | 4 | 179 to 219 | 3.6 to 4.4 |
| FINE_FLL | 5.1 | 304 | 6.1 |
| ALIGN, ACQUIRE | 4 | 202 | 4.0 |
| GAIN_CAL | 3 | 77 to 108 | 1.5 to 2.2 |
| REACQUIRE | 1 | about 22 | 0.4 |
| STEP_CAL | 6 | 37 to 247 | 0.7 to 4.9 |
| LOCK_WAIT | 1.3 | 64 | 1.3 |
| total | 31.4 | | 29.1 at N = 24, 28.2 to 29.6 over the plant's corners at N = 16 and 20 |

The specification's limit is 40 us.

## Registers

The bus is synchronous to `ref_clk`. A write takes effect on the rising edge
with `reg_we` high, and `reg_rdata` shows the register at `reg_addr` in the
same cycle. Every reset value is a parameter of `pll_ctrl`. The values below
are the defaults, which leave the loop disabled.

| addr | name | bits | reset | access |
|---|---|---|---|---|
| 0 | CTRL | [0] enable, [1] manual, [2] track, [3] clear LOL | 0x0000 | read and write; bit 3 acts on a write of 1 and reads 0 |
| 1 | NDIV | [4:0] N | 20 | 16 to 24, written only while disabled |
| 2 | BAND | [4:0] band for manual mode | 16 | written only while disabled |
| 3 | GAIN | [7:0] Kp, [15:8] Ki, encoded as above | 0x4E31 | read and write; the calibrations write it in automatic mode |
| 4 | FINE | [14:0] integrator preset in 1/256 LSB | 0x4000 (64.0) | read and write |
| 5 | LOAD | [0] load_sel for manual mode (0 = R_hi, 1 = R_lo) | 0 | written only while disabled |
| 6 | STATUS | below | | read only |
| 7 | SEQ | [3:0] sequencer state | | read only |

| STATUS bits | meaning |
|---|---|
| [0] | lock |
| [1] | lol |
| [2] | busy (not IDLE, LOCKED or HALT) |
| [3] | cal_done, the cold-start calibrations complete |
| [7:4] | error code |
| [12:8] | band driven |
| [13] | load_sel driven |

The error code holds the last error until the next start (a CTRL write that
sets enable while it is clear) or the next accepted NDIV write. A write of
NDIV, BAND or LOAD while enabled changes nothing, so a write in the cycle
where LOCK falls cannot move the band (design review of the architecture, V4).

| code | meaning | sequencer |
|---|---|---|
| 1 | NDIV write outside 16 to 24, refused | unchanged |
| 2 | target above band 31 at fine 127 | HALT |
| 3 | target below band 0 at fine 0 | HALT |
| 4 | no load counts right at all three test bands (or at the current band in a relock) | HALT |
| 5 | no lock 100 us after the enable or after a loss of lock | keeps trying |
| 6 | NDIV, BAND or LOAD written while enabled, refused | unchanged |
| 7 | lock window with an fclk count more than one away from 8N | new window |
| 8 | a GAIN_CAL leg did not reach its code in 256 cycles | HALT |

## Ports

| port | direction | meaning |
|---|---|---|
| ref_clk | in | 50 MHz reference from refbuf |
| fclk | in | DCO / 8 from caldiv |
| div_clk | in | divider output, counted by load select |
| rst_n | in | asynchronous reset, low active |
| q[15:0], late | in | TDC taps and arbiter |
| reg_addr[3:0], reg_wdata[15:0], reg_we | in | register bus |
| band_t[6:0], band_m[1:0] | out | coarse bank, from fclk registers: band_t[k] = 1 for k below units[2:0], band_m = units[4:3], units = 31 - band |
| fine[6:0] | out | fine word, from fclk registers |
| dith[2:0] | out | dither units, one at a time, from fclk registers |
| load_sel | out | divider load |
| p[2:0], s[1:0] | out | N = 4P + S from NDIV, S = 3 in LOAD_SELECT |
| div_rst | out | holds the divider counters |
| dco_en | out | ring on |
| lock, lol | out | flags |
| reg_rdata[15:0] | out | register read |
| code_used[4:0], error[3:0] | out | monitors: the code the filter took on the last falling edge, from the next rising edge, and the error code |

## Cosim wrapper

`pll_cosim` has one input vector and two output vectors, because the ivlng
shim in ngspice 45 handles no port wider than 32 bits. d_cosim lists each port
from its top bit down, in port order, so the instance line reads
`[div_clk rst_n q15 .. q0 late fclk ref_clk] [err3 .. err0 c4 .. c0 lol lock dco_en div_rst s1 s0 p2 p1 p0 load_sel dith2 .. dith0 fine6 .. fine0 band_m1 band_m0 band_t6 .. band_t0]`.

| din | signal | mon, dout | signal |
|---|---|---|---|
| 0 | ref_clk | mon[4:0] | code_used, signed |
| 1 | fclk | mon[8:5] | error |
| 2 | late | dout[6:0] | band_t |
| 18:3 | q[15:0] | dout[8:7] | band_m |
| 19 | rst_n | dout[15:9] | fine |
| 20 | div_clk | dout[18:16] | dith |
| | | dout[19] | load_sel |
| | | dout[22:20] | p |
| | | dout[24:23] | s |
| | | dout[25] | div_rst |
| | | dout[26] | dco_en |
| | | dout[27] | lock |
| | | dout[28] | lol |

The parameters CTRL_RESET, NDIV_RESET, BAND_RESET, GAIN_RESET, FINE_RESET and
LOAD_RESET pass to the register reset values. Their defaults are the loop
deck's start: manual and enabled (0x0003), N = 24, band 16, GAIN 0x4E31, fine
64.0 and R_hi. Another preset is compiled in with, for example,
`iverilog -P pll_cosim.BAND_RESET=12`. The register bus is tied off, and in
manual mode div_clk is not used.

The shim sets the inputs before any Verilog process runs, so a reset held low
from time 0 makes no edge. The wrapper adds its own 1 ps reset pulse, and the
preset outputs are valid from 1 ps whatever the deck does with `rst_n`. The
model line must name the compiled file with its extension, best as an
absolute path, and set the delay, because d_cosim's default output delay is
1 ns:

```
.model logic d_cosim simulation="ivlng" sim_args=["/path/to/build/rtl/pll_cosim.vvp"] delay=10p
```

## Timing and synthesis

The paths that need care are:

- q and late to the falling-edge registers: popcount, the freeze mux, the
  one-hot select of the gain multiple, the additions, the clip and the slot
  write, in the 8 ns between the TDC's settling and the falling edge. The
  amount A is added to the integrator from registers, off this path.
- the fclk loop of the accumulator with the slot read, and the slot read
  through the band decode into the bank registers, in one fclk period.
- the fclk side of `pll_divcheck`: Gray decode, compare and count in one
  fclk period. It only counts in LOAD_SELECT, where fclk is at most 190 MHz,
  though it is clocked at every band.
- slot registers to the fclk registers: written at least one fclk period
  before their pointer arrives.
- the Gray counts into their domains: bit skew under one period of the
  receiving clock.

This version has not been through static timing.

`tests/rtl/Makefile` reads `rtl/` through Yosys's own reader (`read_verilog
-sv`), which the stock flow uses by default, and through `read_slang`, and
fails the target if either read fails. For size we map `pll_ctrl` alone with
the tt Liberty of sky130_fd_sc_hd, with no sizing and no cells left out:

```
LIB=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
yosys -p "read_slang <rtl/*.sv but pll_cosim> --top pll_ctrl; synth -top pll_ctrl;
          dfflibmap -liberty $LIB; abc -liberty $LIB; opt_clean; stat -liberty $LIB"
```

| | cells | flip-flops | area (mm^2) |
|---|---|---|---|
| this version | 8,700 | 1,096 | 0.073 |
| the version before the hops | 14,628 | 1,744 | 0.119 |

The two calibration modules share one serial multiplier and divider, which
replaces a divider in each and the multipliers of GAIN_CAL and of the step
tables. Tracking keeps four steps and a ratio in place of two tables of
sixteen, and the slots carry the band rather than the bank code. Mapped with
the hierarchy kept, `pll_loopcal` is 0.024 mm^2 (it was 0.058), `pll_cal`
0.017 (0.026) and `pll_filter` 0.009 (0.008).

## Tests

`make rtl-test` (or `make -C tests/rtl`, with -j to run benches side by
side) builds every `tests/rtl/tb_*.sv` with all of `rtl/` in Icarus and runs
it. A bench fails on any FAIL line, an X or Z on a watched output at a
reference edge after reset, a missing PASS summary or a simulator error. The
closed-loop benches run the logic around `tests/rtl/plant.sv`: a ring DCO
whose period is linear in the connected capacitor units, with a fine step in
proportion to frequency, the static /8, a divider that counts N + 1 outside
its load's frequency window, and a TDC with arbiter. The plant's fine step
can bend along the code as the DCO's does: `fine_low` mean LSBs below fine
16, `fine_high` from 112, linear between. It is straight (1.0 and 1.0)
unless a bench sets it, because the other benches work out their expected
words for a straight bank. tb_track's last case sets 1.2 and 0.8.

| bench | what it checks |
|---|---|
| tb_reset | every output known from the first edge after reset, with the product reset values, an automatic start, the wrapper's presets and a stopped fclk; random TDC input; reset asserted mid-run and in each calibration state, with the outputs back at their reset values at once |
| tb_filter | +1 and -1 at Ki = 1 cancel exactly at both gears; a gear change moves neither the word nor the integrator; Kp, gear and rounding; 20000 random codes, gains, gears, amounts and jumps against an integer model; a jump in the word and the integrator on one update; clipping; hold with an amount; frozen after alternating codes, the word at the integrator within 3/256 LSB; frozen after a steady code, integrator and word on the live ramp; 2000 frozen updates with offsets and refreezes against the model |
| tb_muldiv | known products and quotients, rounding, saturation, fewer bits, a product into a chained quotient, and 20000 random operands and widths against integer arithmetic, with the cycle count |
| tb_regs | reset values, read back, NDIV 15, 25, 0 and 272 refused with error 1, 16 to 24 accepted, NDIV, BAND and LOAD refused with error 6 while enabled, GAIN written while enabled, SEQ, errors cleared by a start |
| tb_lock | LOCK on the 64th good code; 63 good codes then +8, -8, +-2, +-7 or the falling-edge pattern; counts 8N +- 1 accepted and 8N +- 2 refused with error 7; 20000 random codes against the rule |
| tb_decode | every q pattern with both arbiter values against the rule |
| tb_manual | the wrapper in LOCK_WAIT with its presets from the first edge, locking at N = 24 at the preset gains without any calibration state; another preset set; a manual start by register writes |
| tb_lol | 3 and 4 saturated codes in 8; abs(c) > 4 for 31 and 32 cycles; LOL sticky, cleared by CTRL bit 3; BAND, LOAD and NDIV written in the cycle where LOCK falls change nothing and give error 6 |
| tb_hop_lol | a tracking pulse of 8 cycles with the TDC saturated from its first cycle, LOL rising inside it; LOL forced on the edge of a one-cycle pulse; in both, LOCK falls within 8 cycles with the bank back on the band before the hop, the bank never changes with LOCK low, and the loop relocks on that band; with no pulse out, LOCK falls on the edge of the loss |
| tb_fclk | fine word crossing, dither mean, one unit at a time and rotation, and the fclk count, at 100, 150 and 360 MHz |
| tb_loop | one-band DCO, divider and TDC in manual mode: a 200 ps reference step from the preset lock and in lock at N = 24; a divider one channel off (error 7); N = 16 with D = 24 ps and 1.4 times the design gain, the acquisition gear from 2 MHz off, lock and a 150 ps step |
| tb_seq | a cold start through every state in order with the planned durations and controls, within 31.4 us at N = 24; STATUS; disable from every state; cold starts at N = 16 and 20 at three plant corners within 40 us; error 5 100 us after the enable in automatic and manual mode |
| tb_search | the band nearest the target at N = 16 to 24 and three plant corners, in five probes, with an adjacent neighbour's 64-cycle count kept; targets just inside band 31 at fine 127 and band 0 at fine 0 found, just outside them errors 2 and 3 after the far-fine count; HALT |
| tb_loadsel | the test bands within a band of 0.65, 1.0 and 1.45 GHz; every check 2N' +- 1 at N' = 4P + 3; R_lo alone, R_hi alone, the tie to R_hi, error 4 when each load fails a band, error 4 with no div_clk |
| tb_fll | fine word within 4 LSB and base Kp within 10 % of a = 0.085 at D = 28 ps, Ki = Kp/40, at N = 16 to 24 and three plant corners |
| tb_gaincal | Kp within 6 % of a = 0.085 at D = 24, 28 and 36 ps; a residual error of 0.3 k splits the legs by about 2:1 and leaves Kp within 6 %; a residual beyond k stalls a leg, error 8 |
| tb_stepcal | steps to both neighbours within 0.5 MHz at three plant corners and N = 16 to 24, and with the counted step set 5 and 6 LSB off at D = 24 and 39 ps, Kf = 1.33 and 1.97 MHz at 1.2 GHz and N = 16 and 24; at most 2 saturated codes a switch; each band change with its fine change on one fclk edge; found bands 31 and 0; the target at fine 111 and 120 of band 31 (N = 24) and at fine 16 and 7 of band 0 (N = 16), locking with no band entered and the counted step kept; the counted step 6 LSB short at both end bands, the hop ending with the band kept; bands 55 LSB apart at N = 16 to 24, the neighbour in reach learned within 0.5 MHz |
| tb_track | a drift of -10 % at twice the specified ramp rate moves the band up twice and +5 % back down twice, in lock, every refined step within 0.5 MHz, at most 2 saturated codes a move; eight more moves with the step set 5 LSB off either way; a hop whose jump is made to read outside the fine range, with the band kept and no further hop until the word is back at mid fine, then a normal move; no move with the track bit clear; a move as the drift turns, without loss of lock; a relock after the load in use stops counting, at the same band through LOAD_SELECT and FINE_FLL without GAIN_CAL or STEP_CAL and with GAIN kept; error 5 100 us after a loss of lock that cannot relock; at ff's fine step (2.2 MHz a mean LSB at 1.2 GHz) and D = 24 ps, N = 24, on a fine bank bent 1.2 and 0.8, a cold start, a move down at fine 15.5 and a move up at 112.5, each the first in its direction, at most 2 saturated codes a move and no loss of lock |

### Results

From `make rtl-test` (Icarus 13) around the behavioural plant:

| figure | value | bench |
|---|---|---|
| cold start to LOCK, N = 24, plant at 1.2 GHz in band 26 | 29.1 us | tb_seq |
| cold start to LOCK, three plant corners, N = 16 and 20 | 28.2 to 29.6 us | tb_seq |
| fine word from the FLL against the plant | within 1.3 LSB | tb_fll |
| base Kp against a = 0.085 at D = 28 ps | within 4.2 % | tb_fll |
| calibrated Kp against a = 0.085 at the plant's D | within 2.4 % | tb_gaincal |
| saturated codes a switch in STEP_CAL, 52 cold starts, the counted step as it came or 5 and 6 LSB off | 0 | tb_stepcal |
| learned step against the plant | within 0.17 MHz | tb_stepcal |
| cold start to LOCK with the target at fine 111 and 120 of band 31, N = 24, or at fine 16 and 7 of band 0, N = 16 | 27.8 to 30.2 us, no band entered | tb_stepcal |
| saturated codes a move in tracking, 14 moves, 8 of them on a step 5 LSB off, and a hop that kept the band | 0 | tb_track |
| steps refined by tracking against the plant, those 14 moves | within 0.26 MHz | tb_track |
| a move as a drift of twice the specified rate turns | 0 saturated codes, step 0.36 MHz off, no loss of lock | tb_track |
| first moves on the bent bank at ff's fine step and D, the stored steps 12.0 and 10.2 MHz off | 0 saturated codes, no loss of lock, refined to 0.10 and 0.59 MHz | tb_track |
| relock after the load in use stops counting | 9.7 us, band unchanged | tb_track |
| phase error after lock, N = 24, D = 28 ps (tb_loop's DCO) | 16.3 ps worst, 8.0 ps rms | tb_loop |

The whole bench set, with the two Yosys reads, took 4.7 CPU minutes on one
core (`make -C tests/rtl -j1`, `time` user 4 min 42 s) in our last run.

### Ramps around the model

The logic bench's ramp case on the project's model sets (`tests/cases`,
block figures from the schematics and the extracted prescaler, noise from
the architecture's targets), seeds 1 to 10, N = 16 and 24, round trips of
two 1 ms legs from -40 C and from 125 C, 40 ramps a set. The figure is the
largest phase error of each ramp. Both columns ran `run.ramp_run` on the
same seeds and legs as `benches/logic_bench.py --ramps`. The logic before is
commit 81be202 and after is commit 59db0e8.

| set | phase error before: least, median, worst | after: least, median, worst | LOL events, saturated codes |
|---|---|---|---|
| ff | 49.1, 84.7, 153.6 ps (seed 5, N = 24, from 125 C) | 49.1, 81.8, 92.9 ps (seed 9, N = 24, from -40 C) | 0, 0 both |
| ss | 50.6, 56.6, 147.5 ps (seed 5, N = 24, from -40 C) | 49.9, 56.5, 127.2 ps (seed 10, N = 24, from -40 C) | 0, 0 both |
| tt | 39.9, 55.2, 73.5 ps (seed 9, N = 16, from -40 C) | 39.0, 54.6, 76.2 ps (seed 9, N = 16, from -40 C) | 0, 0 both |

The ss worst comes from the move from band 30 to the top band near 116 C on
a stored step about 17 % short, which the short pulse reads as about two
codes of 39 ps. At ss, N = 24, the ten ramps from -40 C read 72 to 127 ps;
the other thirty ss ramps stay under 65 ps.

## Open points

- A hop moves the phase on purpose, by the slip of its pulses and by the
  reading error of one TDC code. At ss, where D is 39 ps, a short pulse at
  N = 24 reads a stored step 17 % off as about two codes, and the worst ramp
  reaches 127 ps against the limit of 150. Steps stored at the cold start's
  temperature are not corrected for the fine step's drift before their
  first use.
- The hop gain is judged only from slips of two codes or more, and is kept
  per direction. A gain learned at one end of a ramp is used at the other
  until a hop there judges it again.
- A hop that gives up keeps the band and tries again after 100 cycles. In a
  drift that outruns the fine range before a hop can finish, the loop still
  loses lock, as before.
- The plant's fine bank bends only in tb_track's last case. The hops have
  not been run with TDC noise around the plant, and the logic has not been
  through the OpenROAD flow, so its timing and power are not measured. The
  hop gain adds a 7-bit divider and two small multipliers to `pll_loopcal`,
  and the freeze two running means to `pll_filter`; the synthesis figures
  above are from the version before them.
