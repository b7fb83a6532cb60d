# Layout: unequal hold units in the tail row

**What failed.** When the latch pair's two hold units became 1.75 um (MTmH,
MTsH) and 0.75 um (MTmX, MTsX), the first `make layout` stopped with "risers
ck and load_sel clash at x 12.385 / 12.035". With that fixed, the next
`signoff run signoff/prescaler.toml --only drc,lvs,pex` failed DRC in both
decks with m1 spacing (met1.2, 0.14 um) at the narrow unit of every latch.

**Cause.** The row was laid out from its left end, so the narrow unit on the
left pulled the read and R_lo units 0.5 um off the centre line and moved R_lo's
switch halves and their load_sel vias with them. Then the m1 jumper from the
narrow unit up to R_hi's hold switch (1 um) still took the switch's full
width, and it overhung the unit's diffusion by 0.125 um on each side, too close
to the unit's own gate contacts.

**Fix.** The row is now centred on its read and R_lo units, whatever the
widths of the outer units, and the jumper takes the narrower of the two
strips. The ring round the transistors also takes R_hi's hold switch into
account, since that switch is now wider than the unit below it. DRC was then
clean and LVS matched. We also tried lining up each master and its slave at
their left or right edges, which would have saved about 1 um of width in the
B column, but both placements made B's master output riser (Bint) clash with a
ckb riser, so the master and slave keep their common origin.
