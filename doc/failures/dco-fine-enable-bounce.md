# DCO: fine code not monotonic at the major carry

**Seen in:** hand transient runs of the first fine bank at tt 27 C (band 31, plain
SPICE of the same devices, ideal bit sources). With the enable devices next to the
stage output, code 64 ran 25 MHz slower than code 63.

**Cause:** each bit's enable pmos was driven by one minimum inverter whatever the
bit's weight. The gate-drain overlap of 64 enable devices coupled the ring swing
onto that inverter's output, so the big bit's enable pmos was partly turned off
on every rising edge. Six small bits with six inverters bounced far less than one
big bit with one.

**Fix:** the enable devices moved to the rails, so their drains sit on a node that
the enabled unit holds near the rail, and each enable inverter now scales with
its bit. Codes 31 to 32, 63 to 64 and 95 to 96 now step by 2.60, 2.28 and
1.94 MHz against local steps of 2.0, 1.76 and 1.5 MHz (band 26, tt 27 C): about 0.3
LSB of DNL and no reversal.
