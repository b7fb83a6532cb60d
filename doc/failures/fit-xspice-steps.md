# Code stepper doubled the sweep's time points

**Run.** DCO code sweep of `benches/blockfit.py` at tt, 27 C (schematic), 20 ns at one
code, with a d_state machine clocked by ck stepping the codes through dac bridges.

**Cause.** ngspice sets trtol to 1 as soon as an XSPICE device is in the circuit (the
log says "Reducing trtol to 1 for xspice 'A' devices"). The run took 2722 time points
against 1303 with plain sources, and an adc_bridge alone on a constant node did the
same.

**Fix.** The deck sets `.option xtrtol=7`, the analog default, which brings the time
points back to 1303. The frequencies are read from the ring's own edges, never from
the bridges' events, so the bridges' timing does not enter the figures.
