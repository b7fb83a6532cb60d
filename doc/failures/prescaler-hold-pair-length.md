# Prescaler: a long hold pair lost half the held value on every clock edge

**Seen in:** one `sd_latch` driven from a 100 MHz clock with a CML data pair, tt,
27 C, schematic (a design run, not kept), with the hold pair at W = 1.67 um and
L = 0.5 um on 3 units. The master's difference fell from 0.35 V to 0.15 V within
60 ps of ck rising, before the hold pair had drawn any current, and the prescaler
scan with these latches divided only above 1.8 GHz.

**Cause:** while its switch is open, the hold pair's common source floats up to
about 1.1 V behind the high output. When ck closes the switch, that node falls to
0.57 V and pulls the high output down through the gate-source capacitance of the
hold device that is on (about 5 fF at L = 0.5 um). The low output sees only the
off device, so the step comes off the difference. A small always-on bleed on the
node did not help, because the node still has to fall by the extra gate drive of
the full hold current.

**Fix:** the hold pair stays at L = 0.15 um, where its gate capacitance is a
third as large, and its gain is set by the hold tail current instead (see the
note on the hold tail and read gain).
