# Model: ff ramp loses lock on a tracking hop near fine 16

**Run.** `signoff sim signoff/pll.toml model --corner ff`, on the block
parameters measured at ff with the fine curve. The ramp at N = 24 from 125 C
(`ramp_n24_fromp125.log` in the run folder) lost lock at -15.6 C on the way down.
The row figures were ramp_phase_ps 10000 (cycles without a divider edge within
half a period) and ramp_lol_events 1. The other three ff ramps held lock with
116, 42 and 125 ps. The same ramp with seeds 2, 3 and 4 (`model/run.py`'s
`ramp_run` on the same parameters) held lock but reached 131, 153 and 172 ps,
so the row misses at ff with any of these seeds.

**Cause.** As the die cools, the fine word falls, and at fine 16 of band 21
tracking hops to band 20 on its stored step for a move down, 19 LSB. On the
model's DCO, band 20 matches band 21 at fine 16 with a word of 15.6 more, so the
hop's first pulse (one reference cycle) is 7.7 MHz off and slips about 130 ps.
With the latency of the read the code reaches 8, the pulse is repeated, and
the fourth saturated code within eight sets LOL while the filter is frozen.
The loop relocked at band 21 10.8 us later. The stored steps are predicted
from the steps that STEP_CAL learns near mid code, by the ratio learned at cold
start. The bank's step is not the same along the code: at ff it is about 1.2
mean LSB below fine 16 and 0.8 above 112, which the transistors show too (see
the model note, fine curve against the transistors). The plant of the
logic's own tests (`tests/rtl/plant.sv`) has the same fine step at every code,
and there a stored step first used after 5.6 % of drift was 2.0 MHz off. Here
it is 7.7 MHz off. The moves up
near fine 112 in the ramps from -40 C show the same, with first pulses 4 to 5
LSB off that read 4 or 5 codes.

**Fix.** Open. The cause is in the logic (the stored step of a tracking move,
the length of the hop's first pulse, or the loss-of-lock count during a hop),
and the model is left as measured.
