# Tap buffer: ck/ckb skew of two plain inverters

**Seen in:** a hand transient of the tap buffer alone at tt 27 C, 1.2 GHz input with
150 ps edges, 23 fF on ckb and 28 fF on ck. Two inverters in series (ckb from the
first, ck from the second) gave 33 to 56 ps of skew for first stages of 2/4 to 4/8
um and second stages of 3/6 to 6/12 um.

**Cause:** the skew of that chain is the whole delay of the second inverter, and
with the prescaler and /8 on ck that delay stays above 30 ps at any size that does
not load the ring.

**Fix:** both outputs now follow one inverter. ck comes from a second inverter and
ckb from an open pass gate of about the same delay. Over tt, ss and ff at -40 and
125 C the skew is -20 to +22 ps (hand runs with the DCO, band 31, fine 111).
