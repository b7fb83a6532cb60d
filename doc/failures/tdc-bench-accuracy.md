# TDC bench: step 15 % long and scattered phases

**Run.** First TDC bench runs at tt with ngspice's default tolerances and a 1 ns
largest step. D read 34.5 ps against 29.3 ps with a 1 ps step, and the phase errors
read from edge crossings scattered by about 3 ps from the planned spacing.

**Cause.** With reltol = 1e-3 the time step grew too long inside the line's edges.
The crossings of ref_clk and div_clk are interpolated between time points a few ps
apart.

**Fix.** The bench runs with reltol = 1e-4 (D within 0.2 ps of the 1 ps run). The
spacing of the phase errors is taken from the two pulse sources, which is exact, and
only their common shift is read from the crossings, averaged over the run.
