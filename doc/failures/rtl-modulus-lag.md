# Divider modulus a cycle behind LOAD_SELECT

## What failed

`tests/rtl/tb_seq.sv` (Icarus, behavioural plant) records the divider's S in
every state. In the first cycle of LOAD_SELECT S still read NDIV's value, and
in the first cycle after it S still read 3.

## Cause

S was registered from the current state, so it followed the state one cycle
late, unlike dco_en and div_rst, which are registered from the next state.

## Fix

The sequencer gives the next state's test flag, and S is registered from it.
The bench then saw S = 3 in every cycle of LOAD_SELECT and in no other state.
