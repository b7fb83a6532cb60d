# Coarse bank plates floating after a band change

## What failed

In the first closed-loop run with the ring on transistors (development deck with
the divider and TDC still stand-ins, tt), the phase error after the 200 ps
step recovered at about 20 ps a microsecond instead of settling in a few hundred
nanoseconds. The ring alone at fixed codes (band 26, fine 51, tt, 27 C) drifted
from 1.1993 to 1.2002 GHz over 500 ns and was still moving, about 2 MHz/us,
far more than the integrator can follow at its nominal gain.

## Cause

An off coarse unit had its bottom plate on the drain of its NMOS switch and
nothing else. The plate swings with the ring through the MIM cap, and its DC
level is set only by the switch's junction and subthreshold leakage, so it
settles over microseconds from wherever the last band left it (0.37 V rising
to 0.42 V and beyond on p2). The off unit's loading follows the plate level, so
the frequency drifts. In silicon this happens after every band change.

## Fix

A minimum PMOS from each plate to its ring node, gated by the unit's bit, holds
an off plate at the node's level, so the MIM cap carries no charge and the off
state is defined from the first cycle. The same ring then held 1.19390 GHz
within 10 kHz from 50 ns to 600 ns. The extra junctions cost about 0.5 % of
frequency at that band.
