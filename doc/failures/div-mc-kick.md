# Divider: full-swing mc upset the odd/even master

**Seen in:** divider bench (`benches/div.sp`), tt, 27 C, schematic, first whole-divider run (the shared-tail first cut).
R_hi divided N = 23 by 25 at 1.45 GHz (prescaler periods 4 5 6 4 6), so load select
passed R_hi only at 0.65 and 1.0 GHz. R_lo failed as well and no load was chosen.
The prescaler alone, with mc held by a DC source, had divided right up to 2.5 GHz.

**Cause:** mc and its inverse drove the odd/even master's NAND/NOR devices at full
CMOS swing. The counter changes mc about 0.6 ns after pclk rises, which at 1.45 GHz
falls on the next clock edge. The 1.8 V step coupled through the gate-drain
capacitance of those devices into the master's outputs just as the master went
from read to hold. The held difference shrank from 0.52 V to 0.14 V, the latch half
(45 % of the tail current) regenerated it the wrong way, and C stayed 1 for one
extra input cycle.

**Fix:** `cml2cmos` now turns mc into a CML pair (mcp, mcn: 4.3 kohm loads, 80 uA
tail, 0.35 V swing) before it reaches the odd/even stage, so its edges are no larger
than the stage's other inputs. With it, N = 23 divides right from 0.6 to 2.5 GHz at tt
(fixed-frequency runs of the bench's circuit), and the bench passes load select with R_hi.
