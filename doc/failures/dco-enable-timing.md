# DCO: big fine bits switched late

**Seen in:** a hand transient of `dco_tri` at tt 27 C with `sky130_fd_sc_hd__buf_2`
driving f0 and f6 as in the loop. The nmos enables of f6 (64 devices of 0.42/1.5 um,
about 335 fF) rose 0.65 ns after those of f0, so a step from code 63 to 64 would run
63 codes slow for most of a nanosecond, about 60 ps of phase at 1.2 GHz.

**Cause:** the logic's buffer drove the whole gate of the long enable devices. The
devices are long on purpose (they set the unit at one LSB), so their gate is large.

**Fix:** f4, f5 and f6 drive their nmos enables from a second local inverter, and
every enable inverter is sized at weight / 4 with 0.84 um pmos. In the same run the
f5 and f6 enables switch within 70 ps of each other and 0.2 to 0.3 ns after f0 at
tt (up to 0.42 ns at ss -40 C). A step from 63 to 64 now costs about 10 ps of
phase, mostly from the four small bits that switch early.
