# Settling run stopped by a time reversal in the logic's co-simulation

## What failed

To spare the settling run the time points of an analog fclk edge, the
behavioural /8 output, then an oscillator (`d_osc`) of its own at f/8, was wired
as a digital node straight into the logic's d_cosim input, without the DAC and
ADC bridges, and the fine and dither bits reached the oscillator through 200 ps
bridges. A 0.3 us settling run at tt stopped at 70 ns with "time reversal
(7.002e-08 -> 6.9937e-08) in Icarus Shim VPI", three times over.

## Cause

The shim reports a time reversal when ngspice asks the logic for a time earlier
than one it has already run to. The likely path is that `d_osc`, a hybrid model,
had handed its edge to the event queue from a time step that ngspice then
rejected and stepped back from, and the logic, fed directly, had already run to
that edge. Through the bridges the edge became a voltage first, and the same
runs never stepped the logic back. This was not traced further, because the
change gained little anyway: 9 695 time points in 0.6 us against 10 311. The
settling run's time points are spent on the transistors at the divider and
reference edges, not on fclk.

## Fix

fclk goes through its DAC and ADC bridges again, and the code bits through the
20 ps bridges. The failing run also had the settling deck at a relative
tolerance of 2e-3, which was taken out with them, so which of the three changes
brought the reversal is not known. The same 0.3 us run then ran to the end.
