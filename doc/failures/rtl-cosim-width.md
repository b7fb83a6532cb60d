# Cosim output port wider than 32 bits

## What failed

A check deck in ngspice 45 with the wrapper's outputs as one 38-bit vector
ran to the end with every output at 0 and no event after time 0. In a small
test module a 32-bit output port worked, and a 33-bit one gave no output at
all.

## Cause

The ivlng shim passes each port's value as one 32-bit word, so a port of more
than 32 bits cannot be carried.

## Fix

`pll_cosim` has two output ports: the monitors (`mon[8:0]`, error and code)
and the analog controls (`dout[28:0]`). d_cosim lists ports in order, each
from its top bit down, so the node list of the instance is the same as for a
single 38-bit vector with the monitors on top. The same check deck then showed
the preset outputs from 11 ps, the code and the fine word following a fixed
TDC input, and LOCK after 1.39 us.
