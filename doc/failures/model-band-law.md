# Model: band tables with the wrong law between their ends

**Run.** `python3 benches/logic_bench.py` and `python3 model/run.py figures` on
the first model corners in `tests/cases/`, whose band tables spread the bands
geometrically (a fixed ratio a band) between the two measured ends of the DCO
bench. Every start locked, and the ramps at tt and ff moved the band and peaked
at 236 and 10,000 ps (a loss of lock at ff).

**Cause.** A geometric table puts band 26 at fine 0 at 1.20 GHz at tt, where the
DCO bench measured 1.10 GHz. The bank adds equal capacitor units, so it is the
period, not the frequency, that moves by a nearly fixed amount a band: a table
with the period linear in the band code gives 1.10 GHz there from the same two
ends. The geometric table made the top steps too small and the bottom ones too
large, so the wrong bands carried 1.2 GHz and the steps that STEP_CAL and
tracking met were not the DCO's.

**Fix.** `tests/cases/model_cases.py` makes the period linear in the band code
between the measured ends. The steps are then 2 % near band 0 and 3.6 to 4.5 %
near the top, as the DCO bench's largest step of 4.6 % suggests. The model
itself was right: it reads whatever table the parameter set holds.
