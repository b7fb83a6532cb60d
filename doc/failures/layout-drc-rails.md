# Layout: first DRC of the whole prescaler

**What failed.** The first `signoff run signoff/prescaler.toml --only drc,lvs,pex`
on the full layout failed DRC in both decks: m1 spacing at every latch top
(the n-well ring's side m1 ended 0.04 um below the VDD rail), m1 spacing between
the converter's load heads and the lower VDD rail (0.105 um), m3 spacing
between the converter's load_sel_b riser and the via on load_sel's gate line
(0.17 um), and m3 area at the pclk via stack.

**Cause.** Each piece was clean inside its own cell, and the rails and risers
of the top level came too close to them.

**Fix.** The n-well ring's side m1 runs up into the rail, the converter's load
heads are joined to the rail over their full width, load_sel_b leaves 1.6 um
to the right of its inverter before it turns, and the pclk stack has an m3 pad
of 0.25 square um. The next run also found m3 area errors on risers shorter
than 0.8 um, which now run on past their track. DRC was then clean in both
decks.
