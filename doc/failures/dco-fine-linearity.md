# DCO: fine step fell steeply across the code

**Seen in:** hand runs at tt 27 C of a ring of three equal 30/60 um stages with the
fine bank on one stage (plain SPICE of the same devices, ideal bit sources). Band
31 stepped 3.95 MHz per code near code 24 and 2.25 MHz near code 104, so the loop
gain would change by 1.75x inside the middle 3/4 of the code.

**Cause:** the fine stage is a third of the period. Its delay goes as 1/(1 + x)
with the enabled drive x, so the frequency bends over well before the code's end.
Long enable devices did not help: their channels store charge next to the unit, so
a longer enable device weakened the unit much less than its length suggests.

**Fix:** stage A is one inverter cell while B and C are two each, so stage A takes
about half the period and the fine bank needs less drive for the same range. In
band 26 at tt 27 C the step is now 2.02 MHz near code 28 and 1.42 MHz near code 108
(1.4x), and 1.40 to 2.14 MHz from end to end.
