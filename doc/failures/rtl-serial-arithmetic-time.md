# Cold start over its plan after the arithmetic went serial

## What failed

`tests/rtl/tb_seq.sv`: the cold start at N = 24 took 32.8 us against the
31.4 us of the architecture's plan, and `tests/rtl/tb_fll.sv` found FINE_FLL
at 317 to 352 cycles against its 310.

## Cause

With one serial unit for both calibration modules, every product and
quotient took 16 cycles or more, where the dividers before took as many
cycles as their quotient's bits. The FLL's gains took a product and two
quotients, GAIN_CAL a product and two quotients, and STEP_CAL also waited
for the loop to settle after its switch back.

## Fix

The unit runs over as many cycles as an operation needs, with the operands
shifted to suit. The FLL multiplies N by 998 with shifts, `pll_ctrl` forms Ki
as 51/512 of the scaled Kp for both modules, GAIN_CAL's arithmetic runs on
into REACQUIRE, and STEP_CAL ends on its switch back, where the lock wait
starts anyway. The cold start then took 29.0 us at N = 24 and 28.3 to 29.6 us
over the plant's corners, and FINE_FLL 304 cycles.
