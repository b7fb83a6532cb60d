# MIM decoupling counted with mult

## What failed

A 1 MHz AC run of one 30 x 30 um `sky130_fd_pr__cap_mim_m3_1` at tt gave
1.818 pF with `mult=1` and again 1.818 pF with `mult=10`. Sized by `mult`
alone, the 100 pF on VDDO and 200 pF on VDD would have been 1.8 pF each in
every loop run.

## Cause

The kit's continuous MIM model computes its capacitance from w and l only. It
takes `mult` as a parameter and never uses it.

## Fix

The decoupling instances carry `m` as well as `mult`; with `m=10` the same run
gave 18.18 pF. The DCO bank's MSB units, which the schematic netlists with
`mf` and `m`, were already right.
