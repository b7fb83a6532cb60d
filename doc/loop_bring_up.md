# Closing the loop

The loop was first closed with the real logic around stand-ins, then the blocks
went to transistors one at a time. This note keeps what each step did to lock.
All runs are at tt, N = 24, in manual mode from presets, with a 200 ps reference
phase step at 0.2 us, 3 us long.

The development decks are in `benches/dev/`: `loop_standin.sp` (every block a
stand-in), `loop_swap_dco.sp` (ring and buffers on transistors) and
`loop_swap_div.sp` (dividers too). `run_dev.py` compiles the logic with the
stand-ins (`standin_*.v`, `dev_top.sv`) for d_cosim, finds the divider's phase in
a short run so that the long run starts in lock, and prints the phase error that
the TDC stand-in logs each reference cycle. The stand-ins have no transistor
behind them and give no figure of the specification.

## Stand-ins only

The stand-in DCO is a clock at f(band) + Kf (fine + dither) with Kf = 1.5 MHz,
the dividers count its edges, and the stand-in TDC quantises the divider edge
against the reference in 28 ps steps with the divider's pulse width included.

- The first run lost divider pulses that the logic's bench never loses. d_cosim
  hands an output to ngspice only when one of its inputs changes, so a pulse
  made inside the Verilog between two reference edges never reached the deck.
  The stand-ins now log their phase error from inside the Verilog, and every
  output that the transistor decks use is a function of an input.
- d_cosim delays its outputs by 1 ns unless told otherwise. The decks set
  300 ps, about a flop's clock-to-output.
- With those fixed the loop settled from the step in about 0.3 us with a 50 to
  55 ps overshoot that decays slowly, and LOCK rose at 2.66 us. In a second run
  with the first edge placed 1 ps differently LOCK did not rise by 3 us: the
  overshoot sits on the boundary between codes -1 and -2, and one code of -2
  restarts the 64-cycle count. The overshoot is the type-II loop's own (about
  1.2 D at a = 0.09, Ki = Kp/40) plus half an LSB from the TDC's rounding.

## DCO on transistors

- The phase recovered from the step at about 20 ps a microsecond. The ring alone
  at fixed codes drifted by about 2 MHz/us because the plates of its open coarse
  units were floating. A PMOS from each plate to its node fixed it (see the
  failure note on floating plates); the ring then held its frequency within
  10 kHz from 50 ns on.
- With the drift gone the loop still ran away when its preset was 1 LSB (1.8 MHz)
  off. While the TDC is saturated the proportional path corrects only Kp x 8 =
  0.69 LSB (1.2 MHz), and the integrator adds 0.017 LSB a cycle, so a preset
  further off than about 0.5 LSB walks the phase out of the TDC's range before
  the integrator catches up. The loop bench now sets the fine preset from two
  whole codes measured after 50 ns of settling at the corner, which puts it
  within a few hundredths of an LSB.

The last swap, dividers on transistors with the TDC still a stand-in
(`loop_swap_div.sp`), was started and stopped before it finished, and was not
run again. The two runs below cover the same ground.

## Whole loop on transistors

The analog top has about 930 transistors, 404 of them in the TDC, and the logic
runs beside it through d_cosim. At 50 steps a DCO cycle with KLU it simulated
about 20 ns of loop time a CPU minute at tt, so the 3 us run would take two to
two and a half hours a corner. One such run at tt was started and stopped
unfinished. CI can't hold three of those, so the loop bench uses the
specification's two-run form, and each figure it prints names its run.

1. **Settling run.** The DCO and the dividers are behavioural
   (`benches/osc_model.spice`) and the reference buffer and TDC are transistors.
   The bench first fits the oscillator on transistors at the corner: a band
   search at fine 64 on the DCO with its buffers and divider loads, then the two
   whole fine codes that bracket 1.2 GHz, and a run of the whole deck at the
   preset (below). The fit gives the straight line f = f_at + Kf (code -
   code_at) that the behavioural DCO follows, and the fine preset of both runs. The divider output
   reaches the TDC through a kit buffer. The run is the loop deck's own: manual
   mode, N = 24, presets, a 200 ps reference step at 0.2 us, 3 us.
2. **Ten cycles on transistors.** Every analog block is transistors, as in the
   loop deck. A run with the reference held low gives the divider's phase and the
   DCO's free-running frequency, then the reference starts 100 ps ahead of the
   first divider edge after 20 ns. Over ten reference cycles the bench counts the
   DCO cycles in every divider period, which must be 24, and compares the DCO
   frequency over cycles 2 to 4 with the free run. A divider that starts late
   must be answered by a faster DCO. The spur and the power come from cycles 2
   to 10 of this run.

`loop.locked` is 1 only when the settling run ends in lock (lock flag up and
held, no loss-of-lock, the last ten codes within +-1) and the transistor run
counts right and corrects with the right sign.

The first transistor runs started from the fit's preset and found the DCO about
1 MHz fast at tt, 0.6 of a fine LSB, so the phase walked 200 ps in ten cycles
and the start was not in lock. The oscillator deck for the fit and the whole
deck differ in their time steps: the fit's deck runs mostly at the largest step,
T/50, while the logic's events cut the whole deck's steps shorter. The
trapezoidal rule makes a ring slow by a step-dependent amount, and the same fit
deck at fine 54 ran at 1.19895 GHz with steps of T/50 and 1.19991 GHz with steps
of T/100. The bench now runs the whole deck once with the reference held low at
the fit's preset, and both runs take the fit shifted by what that run found.

The first behavioural oscillator was a B-source integrating the frequency into a
phase node, with the divider output a smooth function of that phase. ngspice
stepped over its edges (432 time points in 200 ns), and the divider edges came
out up to 300 ps off. XSPICE's `d_osc` sets a breakpoint at each edge, and with
`d_fdiv` behind it the divider period came out at 24.0000 DCO cycles.

### Results

From `signoff sim signoff/pll.toml loop --corner tt` (and ss, ff), schematic.
The CI run on a clean clone gave the same figures.

| | tt | ss | ff |
|---|---|---|---|
| band, fine preset | 26, 53.99 | 31, 51.35 | 18, 57.17 |
| fine step at the preset (MHz) | 1.758 | 1.527 | 1.926 |
| whole deck against the fit (MHz) | +1.06 | +0.60 | +1.36 |
| lock flag up in the settling run (us) | 2.40 | 1.80 | 2.32 |
| settled within 30 ps after the step (us) | 1.04 | 0.52 | 1.08 |
| ten cycles: phase error, first and last (ps) | +99, +27 | +99, +2 | +100, +43 |
| ten cycles: DCO against the free run, cycles 2 to 4 (MHz) | +0.52 | +0.32 | +0.38 |
| ten cycles: periods not of 24 DCO cycles | 0 | 0 | 0 |
| locked | 1 | 1 | 1 |
| spur (dBc) | -46.3 | -60.0 | -47.6 |
| power, analog plus the logic plan's 1.5 mW (mW) | 10.7 | 9.0 | 13.2 |
| run minutes, alone on the machine | 21.5 | 18.4 | 24.3 |

After the 200 ps step the phase overshoots by about 40 ps at tt and rests near
codes +1 and +2 for about a microsecond, so the lock flag rises late in the
3 us run. The gains were sized for one reference cycle of latency, and the
logic's is about 1.85 cycles (design review R1). The model will size them again.
In CI, beside the other benches, the bench took 42 minutes at tt and 39 at ss,
and ff did not finish within the 45 minutes then allowed. With the limit at 90
minutes the next CI run took 22.6, 21.2 and 25.6 minutes at tt, ss and ff.
