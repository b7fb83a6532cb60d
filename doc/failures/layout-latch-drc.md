# Layout: latch cell spacing at the load switch and a lone gate contact

**What failed.** Magic's full DRC of the latch cell while it was being drawn:
met2.2 and then met1.2 between the two vias that bring the midpoints onto the
load switch's source and drain (0.12 um apart), met1.6 on the switch's unused
lower gate contact, and met2.2 between the clock switch's via stack and the m2
line that joins the latch pair's sources.

**Cause.** The two vias face each other across a 0.15 um gate, and a via's wider
m1 or m2 enclosure on both sides left no room between them. The lower gate
contact is a bare 0.29 x 0.23 um pad. The s1 line ran 0.13 um above the clock
via's m2.

**Fix.** Those two vias take their wider m1 enclosure on the outer side only
(`via1_side`), the unused contact gets 0.06 um more m1 at each end, and the s1
line moved up to 3.8 um.
