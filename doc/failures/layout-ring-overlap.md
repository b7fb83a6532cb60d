# Layout: contact spacing where two tap rings overlapped

**What failed.** Magic's full DRC of the latch cell gave eight licon.2 errors
(diffusion contact spacing) at the lower corners of the load bars' substrate
rings.

**Cause.** Those rings were drawn with their lower side on the upper side of
the transistors' ring. The kit's ring drawing stops the contacts 0.3 um short
of each corner, so the two rings' contact rows met at odd distances where they
overlapped.

**Fix.** The load rings start 0.5 um above the transistors' ring, a separate
ring each.
