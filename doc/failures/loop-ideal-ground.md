# Loop deck: ideal ground and undamped decoupling

**Run.** The loop bench's whole transistor deck at tt.

**Cause.** VSS was the ideal node 0 while VDD and VDDO each came through 1 nH and
0.2 ohm, and the banks (200 pF and 100 pF of MIM) rang with the bond wires at
356 and 503 MHz (Q 11 and 16). With VSS through the package as well, the
supply network's poles have Q 7.3 at 231 MHz and 14 at 447 MHz.

**Fix.** VSS comes through 1 nH and 0.2 ohm, and three quarters of each bank sit
behind a poly resistor (3 and 4 ohm): pole Q 1.7 and 1.3. The clocks are read
against the chip's VSS. The logic plan's 1.5 mW returns into VSS as 2 ns pulses
at both reference edges, with no decoupling of its own, which bounds what the
logic can do. In run (b) at tt this return current set the spur: -40.5 dBc at
2 f_ref, against -50.6 dBc with the pulses left out of the same run.
