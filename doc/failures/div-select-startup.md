# Divider bench: load select refused a start-up period

**Seen in:** divider bench, tt, 27 C, mismatch sample 2, schematic
(`signoff sim signoff/pll.toml div --corner tt --samples 10`). The post stopped
with "the deck ran with load 0, the rule picks -1", so the sample gave no lower
band edge.

**Cause:** the load-select runs release the counter's reset 4 ns after the start.
At 0.65 GHz that is less than one pclk period, so the counter is not cleared and
starts from whatever state the supply ramp left. Its first div_clk edge came 6.8
input cycles after the reset and the period after it was 24 cycles, the in-between
length of a counter that rejoins its cycle. The deck's own verdict looks at the
last two periods and kept R_hi, while `meas/divider.py` judged every period from
the reset on and failed R_hi at 0.65 GHz.

**Fix:** the measurement now treats the first whole period of a load-select run
as start-up, as it already did for the counts, and needs two judged periods or
more, none wrong and none missing up to the end of the run. The sample then
passes load select at all three inputs with R_hi (0.5106 GHz lower edge).
