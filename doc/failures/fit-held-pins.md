# DCO sweep: code pins held straight moved the fine curve

**Run.** DCO code sweep of `benches/blockfit.py` at tt, both temperature ends
(schematic), with the pins' kit buf_2 cells taken out and every pin joined to its
bridge output by a 0 V source. The buffers took half of the sweep's time.

**Cause.** The ring couples into the fine bank's pins through the footers'
gate-drain capacitance. A buffer's output resistance lets a pin move with it and
an ideal source does not. The fine curve moved by up to 1.05 % (code 15, -40 C)
and the dither unit by 0.7 % against the sweep with the buffers.

**Fix.** Every pin is fed through 1.5 kOhm, of the order of the buf_2's output
(0.74 kOhm pulling down, 2.4 kOhm pulling up at tt, 27 C). The curve then
agreed within 0.3 % and the unit within 0.5 % at tt. At ff, 125 C, curve-only
sweeps read over eight periods put the resistor's unit within 0.6 % and its
curve within 0.2 % of the buffered sweep's.
