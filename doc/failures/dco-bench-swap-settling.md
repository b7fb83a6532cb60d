# DCO bench: a band read low after a binary swap

**Seen in:** the first version of the stepping DCO bench, ff, -40 C, schematic
(`signoff sim signoff/pll.toml dco --corner ff --at temp=-40,125`). Band 15 at
fine 0 read 0.9705 GHz, about 1.2 % below the line through its neighbours, and
the least band overlap came out at 83.0 % where the earlier bench, which started
the ring afresh for every code, gave 85.8 %.

**Cause:** that version timed every code over the third period after its
change. Going from band 16 to band 15 turns eight units of bm0 and seven
thermometer units off and the sixteen of bm1 on. The kit buffers and the switches
do not move together, so the ring ran fast for one period and was still slow in
the third. Hand runs of the same deck with every period timed (not kept) showed
the third period about 0.4 % slow after that swap at ff, -40 C, and settled to
0.01 % after thermometer and fine steps at tt, -40 C.

**Fix:** the three codes where a binary part comes in (bands 23, 15 and 7) are
now timed over the sixth period after the change, the others still over the
third. The band table at ff, -40 C now agrees with the earlier bench within
0.22 % (85.6 % least overlap), and within 0.14 % at tt, -40 C.
