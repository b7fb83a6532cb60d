# Band switches on a counted step saturate the TDC

## What failed

`tests/rtl/tb_stepcal.sv` (Icarus, behavioural plant): STEP_CAL saturated
the TDC for up to 162 codes after a switch, with the counted step as it came
from the band search. A scratch bench run of the same logic, with the counted
step set 5 LSB off the plant's at D = 24 and 39 ps, Kf = 1.33 and 1.97 MHz at
1.2 GHz and N = 16 and 24, saturated 45 to 309 codes a switch. The design
review of the architecture (R5) allows 2.

## Cause

The switch jumped the fine word by the counted step and let the loop find the
rest. One count of a 64-cycle window is 6.25 MHz, up to 7 LSB at 0.8 GHz, and
a step e LSB off slips the phase by 24 e / n codes a cycle (n from GAIN_CAL,
18 to 42 cycles). The phase leaves the TDC's range in one or two cycles, and
the proportional term can hold off at most about 1.5 LSB at the edge of the
range, so the TDC stays saturated until the integrator has moved the whole
error.

## Fix

Every band switch is a hop (logic block note, section Hops). Pulses of the
new band with its jump read the phase slip, which GAIN_CAL has calibrated in
fine LSBs, and correct the jump before the band moves for good. The same
cases in tb_stepcal, with the counted step 5 and 6 LSB off, now saturate no
code, and every learned step is within 0.25 MHz of the plant's.
