# DCO: enable did not stop the ring with fine bits set

**Seen in:** hand runs at tt 27 C with the gating NAND on the stage that carries
the fine bank. The operating point before the enable edge had the three ring nodes
at 0.74, 0.72 and 1.48 V whenever a fine bit was set, and code 0 ran 10 MHz above
the straight line through codes 1 to 8.

**Cause:** an enabled fine unit drives the same node as the NAND's small hold pmos
and fights it, so en = 0 did not define the state. The start-up from a mid-rail
point then left the coarse bank's floating switch nodes at other voltages, which
moved the frequency by several MHz for the rest of the run.

**Fix:** the NAND moved to stage B, whose output no fine unit drives. With en = 0,
p1 is held high, p0 low and p2 high for every fine and band code (operating point
at tt 27 C with fine 0 and 127), and every run starts from that state.
