# Tracking hop read through a frozen word in the fine gap

## What failed

The ff ramp of the model at N = 24 from 125 C (`ramp_run` on the ff block
parameters, seed 1), with tracking's hops given a short first pulse and
nothing else changed, held lock with no saturated code but reached 159 ps,
and 147 ps with the slip read closer to the pulse. The limit is 150 ps.

## Cause

The first move down switched at fine 16.0 of band 21. There the DCO's fine
step is about 1.2 dither units, so fine 15 with the dither fully on is still
short of fine 16, and the loop needed a frequency in that gap. Its integrator
sat at 16.0 and the proportional term flipped the word across it, about
every 8 cycles. The hop froze the word on the fast side, 0.5 MHz off, and
the phase slid by 8.5 ps a cycle for the whole hop. The slip of a pulse was
read from the code before the pulse to the code 5 cycles after it, so the
short pulse's reading took in about 5 cycles of slide, 1.9 codes, which its
gain of N/8 made worth 5 LSB. The first whole-cycle pulse was then 5 LSB off
the other way and slipped about 110 ps on top of the slide.

## Fix

Tracking now moves when the integrator passes 15.5 or 112.5, where the
dither alone makes the frequency and a frozen word holds it, and a short
pulse's slip is read from the code 3 cycles after the pulse is set, the last
one the pulse cannot reach, so about 2 cycles of any slide enter its reading
rather than 6. The same
ramp then reached 73 ps, and the four ff ramps at most 102 ps over seeds 1
to 4.
