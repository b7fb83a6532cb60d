# DCO bench: fine-0 frequency lost between runs

**Seen in:** the first `signoff sim` of the dco bench at tt 27 C. The fine 127
column of bands.txt was empty and the band nearest 1.2 GHz came out as -1.

**Cause:** each `tran` opens a new plot, and a vector made by `let` after a run
belongs to that run's plot. The fine-0 result disappeared as soon as the fine-127
run started.

**Fix:** every vector the sweep carries from run to run is declared in the
control block before the first run, so it lives in the constant plot.
