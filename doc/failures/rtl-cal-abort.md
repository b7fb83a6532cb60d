# Calibration left running after a disable

## What failed

`tests/rtl/tb_search.sv` (Icarus, behavioural plant) restarts the loop for
each N with a disable, an NDIV write and an enable, while the previous start
is still in LOAD_SELECT. At every other N the new band search ended in HALT
with error 4, and the band it reported was the previous run's.

## Cause

`pll_cal` kept its own phase when the sequencer went to IDLE. It finished
the old load test during the new BAND_SEARCH and reported its error 4, which
the sequencer took as the search's result.

## Fix

`pll_cal` and `pll_loopcal` go back to idle whenever the sequencer is in IDLE
or HALT, and a divider result that arrives after that is dropped. The same
bench then found the band at N = 16 to 24 at all three plant corners, and
tb_seq disables the loop from every state and sees IDLE on the next edge.
