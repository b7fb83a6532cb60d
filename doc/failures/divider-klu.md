# Divider bench: KLU moved R_lo's lower edge and saved no time

**Seen in:** `signoff sim signoff/pll.toml div --corner tt -j 2 --samples 0` with
`.option klu` added to the deck, schematic, beside the same deck without it.
R_lo's lower edge at -40 C read 0.622 GHz against 0.684 GHz with the default
solver, and the run took 7.0 CPU minutes, the same as without KLU. The other
edges, the counts and the load choice did not move.

**Cause:** near its lower edge R_lo carries a small, decaying held difference
through each hold phase, and the divide fails where it falls below what the read
pair can resolve. A different solver's rounding moves that point by several
prescaler periods of the glide. The deck spends its time in device evaluation,
not in the matrix, so KLU has nothing to save.

**Fix:** the divider bench keeps the default solver. The DCO bench keeps KLU,
where it read the band table to 0.05 %.
