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

**Fix.** In the logic, with nothing in the model changed. Tracking's hops now
start with a pulse of one fclk period, as STEP_CAL's first hop does, so the
same 7.7 MHz slips about 45 ps at N = 24 and the TDC stays in range. Two
further changes came out of the first tries (failure notes on a frozen word
in the fine gap and on short tracking pulses): a short pulse's slip is read
from the code three cycles after the pulse is set rather than the code
before it, and tracking moves at 15.5 and 112.5 rather than at 16.0 and
112.0. With the three changes, `ramp_run` on the run folder's ff parameters
(a scratch build of the same logic) reached 73, 57, 42 and 77 ps with seed 1
in the ramps at N = 24 from 125 C and -40 C and at N = 16 from 125 C and
-40 C, and at most 93 ps with seeds 2, 3 and 4, with no LOL event and no
saturated code. `signoff sim signoff/pll.toml model --corner ff` on the
fixed logic then printed ramp_phase_ps 76.91 and ramp_lol_events 0, with
lock_time_us 30.82 (before the fix 30.28). The logic's own plant can now
bend its fine bank, and
tb_track has a case at ff's fine step and D on a bank bent 1.2 and 0.8 that
moves at both ends of the fine range: with the logic before the fix it lost
lock with 3 saturated codes in one move, and with the fix no code saturates.
