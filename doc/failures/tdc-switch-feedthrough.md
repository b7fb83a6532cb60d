# TDC: NMOS-input flops behind sampling switches never decided

**Run.** Hand sweep at tt with NMOS switches in front of the NMOS-input StrongARM. Every
flop held its operating-point state (1010...) whatever the phase.

**Cause.** The falling track edge couples through the switches and pulled the held
levels from 0.8 V to about 0.36 V, below the input pair's threshold, so neither side
conducted when the tail turned on.

**Fix.** The StrongARM has a PMOS input pair and a PMOS tail fired by a falling edge.
The held levels end between 0.3 and 1.0 V, where the PMOS pair conducts well.
