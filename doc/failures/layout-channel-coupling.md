# Layout: B's outputs coupled to each other along the channel

**What failed.** The first extraction that passed LVS
(`signoff extract signoff/prescaler.toml prescaler`) gave 17.2 fF of wiring on
bp and 19.5 fF on bn, 6.75 fF of it between the two. The tracks were at 0.65 um
pitch, with bp and bn side by side over about 50 um.

**Cause.** On a differential swing, the capacitance between the two halves of
a pair loads each side twice over, and adjacent m4 tracks 0.35 um apart
couple strongly.

**Fix.** The tracks are at 1.0 um pitch and ordered so that no two halves of
a pair lie side by side, while each master's risers still clear its slave's.
ck and ckb sit 1.5 um either side of the middle of the channel, which gives
both the same length of riser. bp and bn came down to 15.0 and 16.5 fF, with
1.6 fF between them, and ck and ckb to 15.5 and 14.6 fF. The rest of B's load
is the length it needs to reach A, C and the converter.
