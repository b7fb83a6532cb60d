# Model: the build grew eight times with the curve bands

**Run.** `make build/model/pll_model` after the DCO model took a fine curve for
each curve band (the table of every band's shares at both temperature ends,
2 x 32 x 128 values, filled from the parameter file).

**Cause.** The fill ran inside the refresh function, which the ring's process
calls from three places. Verilator inlines a function at every call and unrolls
the loops over the two ends and 32 bands, so each call site got its own copy of
the whole fill: the generated C++ grew from 3.7 to 23.5 MB and the build took
2 min 54 s of wall time against 35 s. A `no_inline_task` hint is refused for a
function that touches the module's variables.

**Fix.** The tables are filled in one initial process of their own once the
parameters are in, and the ring waits for them. The generated C++ is 4.8 MB.
The same change moved every per-edge parameter lookup by name (the divider's and
caldiv's windows, the reference delay, the TDC's step and thresholds) to tables
read once, which had taken about a sixth of a ramp's run time in string
compares.
