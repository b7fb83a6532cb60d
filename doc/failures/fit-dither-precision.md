# DCO sweep: the dither unit read within 3 % only

**Run.** DCO code sweep of `benches/blockfit.py` at ff, both temperature ends
(schematic), with four-cycle curve steps read over two periods, as the former
sweep read them over the last two of six.

**Cause.** The time grid leaves up to 4e-4 on single ring periods, partly
alternating. Three dither units move the frequency by only 0.5 %, so two periods
read the unit within about 3 %. The unit came out 3.6 % above the former
figure at 125 C. Curve-only sweeps read over eight periods gave 0.957 at both
ends, where the former sweep had read 0.935 (-40 C) and 0.946 (125 C).

**Fix.** The dither pair (code 64 without and with the units) holds ten cycles
and is read over eight periods, the other curve codes over four. At ff the unit
now reads 0.961 and 0.949.
