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

## Whole loop on transistors

LOOP_RESULT
