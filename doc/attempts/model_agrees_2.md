# model_agrees, attempt 2: the model pair at the fraction of run (b)

**Bench, corner.** Loop bench at ss, tt and ff, as attempt 1.

**What was changed.** The model pair is placed at the fraction that the
model's spur sweep finds worst at N = 24, the fraction at which run (b) sits,
with the model's DCO moved by the few hundred kHz that put that word on the
target, as the spur sweep places its runs (`model/pair.py`).

**Figure.** On the ss parameters and transistor pair of attempt 1, rerun
outside the bench: 3.6 % (55.5 ps against 53.6 ps). The bench runs on this
code are in the README's loop rows.
