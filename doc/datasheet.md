# lyse-tick datasheet

lyse-tick is an all-digital integer-N PLL for SKY130 at 1.8 V. From a 50 MHz
reference it makes a 0.8 to 1.2 GHz clock in 50 MHz steps (N = 16 to 24) for the
serializer's 200 fF clock load, with a lock flag and a loss-of-lock flag. The
oscillator is a three-stage ring with MIM coarse bands and a tristate fine bank,
the divider stands on a super-dynamic 4/5 prescaler with switched res_high_po
loads, the phase detector is a 16-step flash TDC with an early/late arbiter, and
the loop filter is proportional-integral logic with a sigma-delta dither.

This is the first cut. Every analog block is a schematic (transistors with
junction areas and estimated wire loads), nothing is drawn yet, and the
calibrations that pick the band and the load at start-up are not built. The
loop runs in manual mode from register presets. Each figure below names the run
that made it and whether it comes from the schematic or the model.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.8 V +-5 % |
| REF_IN | in | 50 MHz reference, driven from a 50 ohm source into a 1 pF pad |
| CLK_OUT | out | output clock, 200 fF load |
| LOCK, LOL | out | lock flag, sticky loss-of-lock flag |
| rst_n | in | asynchronous reset, active low |
| reg_addr[3:0], reg_wdata[15:0], reg_we, reg_rdata[15:0] | in/out | register bus, synchronous to the reference |

## Registers

| register | contents |
|---|---|
| CTRL | enable, manual mode, band tracking enable, clear LOL |
| NDIV | N, 16 to 24; a write of another value, or any write while enabled, is refused with an error and changes nothing |
| BAND | coarse band 0 to 31 (manual mode) |
| GAIN | Kp in 2^-7 and Ki in 2^-16 fine LSBs a code step |
| FINE | integrator preset, 7 integer and 8 fractional bits |
| LOAD | prescaler load, 1 = R_hi |
| STATUS | lock, loss of lock, error code |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.71 to 1.89 V |
| temperature | -40 to 125 C |
| reference | 50 MHz |
| corners simulated | tt 1.8 V 27 C; ss 1.71 V 125 C, high R and C; ff 1.89 V -40 C, low R and C |

## Performance

Figures from the schematic, `signoff run signoff/pll.toml` on a clean clone
(2026-12-21). Worst value over tt, ss and ff
and over both temperature ends where the bench runs at both.

| parameter | value | conditions | source |
|---|---|---|---|
| DCO lowest frequency | 0.38 to 0.69 GHz (limit at most 0.8) | slowest band, fine 0 | dco bench |
| DCO highest frequency | 1.29 to 2.07 GHz (limit at least 1.2) | fastest band, fine 127 | dco bench |
| adjacent band overlap | at least 68 % (limit 20 %) | bands reaching into 0.8 to 1.2 GHz | dco bench |
| fine step near 1.2 GHz | 1.53 MHz (ss), 1.76 MHz (tt), 1.93 MHz (ff) | band holding 1.2 GHz | loop bench fit |
| divider | no miscount, N = 16 to 24 at 0.7, 1.0 and 1.35 GHz | R_hi load, every corner | div bench |
| prescaler range | 0.51 to 1.66 GHz or wider | R_hi load | div bench |
| TDC step D | 30.4 ps (tt), 39.1 ps (ss), 24.2 ps (ff) | | tdc bench |
| TDC mid-code offset | -0.35 to 0.18 LSB | | tdc bench |
| TDC DNL under mismatch | 0.63 LSB in 1 of 10 samples (limit 0.5, not met) | tt | tdc bench |
| lock, loop bench | locked at tt, ss and ff | N = 24, manual mode, 200 ps step | loop bench, two-run form |
| lock flag after the step | 1.80 to 2.40 us into the 3 us run | | loop bench, settling run |
| reference spur | -46.3 dBc (tt), -60.0 dBc (ss), -47.6 dBc (ff) | 1.2 GHz | loop bench, ten-cycle run |
| power | 10.7 mW (limit 20) | tt, 1.2 GHz, 200 fF load | loop bench, ten-cycle run; the logic's 1.5 mW is the plan's figure |

Bandwidth, peaking, jitter, cold-start time and the phase error through a
temperature ramp come from the model, which is not built yet.

## Plots

![DCO tuning at tt](plots/tuning_tt.png)

DCO frequency of every band at both ends of the fine code, at tt, -40 and
125 C (schematic, dco bench).

![Loop at tt](plots/lock_tt.png)

Phase error of the divider against the reference in the loop bench at tt
(schematic). Left, the settling run with the behavioural oscillator and
dividers: the 200 ps reference step at 0.2 us. Right, ten reference cycles on
transistors, started with the divider 100 ps late.

Plots of phase noise by source and of the prescaler's layout come with the noise
budget and the layout, which are not built yet.
