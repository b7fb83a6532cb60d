# Divider bench: load select never ran

**Seen in:** `signoff sim signoff/pll.toml div --corner tt --at temp=-40 --samples 0`,
the first run of the walks. The plan went straight to the count walk, the run
log held only "2: No such file or directory", and the deck ran every later run
with R_hi as if load select had picked it.

**Cause:** `let selecting = $job < 2` is not a comparison in ngspice's control
language: outside `if` and `while`, `<` and `>` redirect input and output, so
the line read a file named 2 and left the vector undefined. Every `if selecting`
after it was false.

**Fix:** comparisons in `let` use `lt` and `gt`. The run was stopped before its
measurement; the measurement refuses a bench run whose plan holds no load select
of R_hi ("R_hi was not tested"), so it would have failed the rows.
