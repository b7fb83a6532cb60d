# lyse-tick datasheet

lyse-tick is an all-digital integer-N PLL for SKY130 at 1.8 V. From a 50 MHz
reference it makes a 0.8 to 1.2 GHz clock in 50 MHz steps (N = 16 to 24) for the
serializer's 200 fF clock load, with a lock flag and a loss-of-lock flag. The
oscillator is a three-stage ring with MIM coarse bands and a tristate fine bank,
the divider stands on a super-dynamic 4/5 prescaler with switched res_high_po
loads, the phase detector is a 16-step flash TDC with an early/late arbiter, and
the loop filter is proportional-integral logic with a sigma-delta dither.

The prescaler is drawn and extracted; every other analog block is a schematic
(transistors with junction areas and estimated wire loads). From reset the logic searches
the band, selects the prescaler's load, sets the fine word and the loop gain,
learns the steps to the neighbouring bands and locks. The figures of the
specification's rows, each with the run that made it and whether it comes from
the schematic, the extracted prescaler or the model, are in the README's results
table, which marks the rows not met yet. This page gives the figures that are
not rows of the specification.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | every block but the ring, 1.8 V +-5 %, held steady in lock (see VDDO) |
| VDDO | supply | the DCO ring alone, with 100 pF of on-chip MIM decoupling (200 pF on VDD), 1.8 V +-5 %, held steady in lock. Until the ring's regulator is built, a supply step of 1 mV in lock saturates the TDC |
| REF_IN | in | 50 MHz reference, driven from a 50 ohm source into a 1 pF pad |
| CLK_OUT | out | output clock, 200 fF load |
| LOCK, LOL | out | lock flag, sticky loss-of-lock flag |
| rst_n | in | asynchronous reset, active low |
| reg_addr[3:0], reg_wdata[15:0], reg_we, reg_rdata[15:0] | in/out | register bus, synchronous to the reference |

## Registers

| addr | register | contents | reset |
|---|---|---|---|
| 0 | CTRL | [0] enable, [1] manual mode, [2] band tracking, [3] clear LOL | 0x0000 |
| 1 | NDIV | [4:0] N, 16 to 24 | 20 |
| 2 | BAND | [4:0] coarse band for manual mode | 16 |
| 3 | GAIN | [7:0] Kp in 2^-9 and [15:8] Ki in 2^-15 fine LSB a code step | 0x4E31 |
| 4 | FINE | [14:0] integrator preset, 7 integer and 8 fractional bits | 0x4000 |
| 5 | LOAD | [0] prescaler load for manual mode, 0 = R_hi, 1 = R_lo | 0 |
| 6 | STATUS | [0] lock, [1] loss of lock, [2] busy, [3] calibrations done, [7:4] error code, [12:8] band, [13] load | |
| 7 | SEQ | [3:0] sequencer state | |

NDIV, BAND and LOAD are written only while the PLL is disabled. The calibrations
write GAIN in automatic mode. A refused write changes nothing and sets an error.

| error | meaning | then |
|---|---|---|
| 1 | NDIV outside 16 to 24 | write refused |
| 2 | target above the fastest band at fine 127 | halt |
| 3 | target below the slowest band at fine 0 | halt |
| 4 | no load counts right at all three test bands | halt |
| 5 | no lock 100 us after the enable or a loss of lock | keeps trying |
| 6 | NDIV, BAND or LOAD written while enabled | write refused |
| 7 | lock window with an fclk count more than one from 8N | new window |
| 8 | a GAIN_CAL leg did not reach its code in 256 cycles | halt |

## Operating conditions

| parameter | value |
|---|---|
| supply | 1.71 to 1.89 V, held steady in lock (see VDD and VDDO) |
| temperature | -40 to 125 C |
| reference | 50 MHz |
| corners simulated | tt 1.8 V 27 C; ss 1.71 V 125 C, high R and C; ff 1.89 V -40 C, low R and C |

## Performance

The rows of the specification, with their limits and every corner, are in the
README's results table. The figures below are the ones that no row holds, from
the same clean-clone run (2026-12-22, commit 33448ff). The prescaler is the
extracted layout in every bench that holds it, and the other blocks are schematics.

| parameter | tt | ss | ff | source |
|---|---|---|---|---|
| TDC step D (ps) | 30.2 | 38.8 | 24.4 | tdc bench, schematic |
| fine step at the band holding 1.2 GHz (MHz) | 1.73 | 1.36 | 1.94 | loop bench fit |
| prescaler load picked by load select | R_hi | R_hi | R_hi | loop, div and pre benches, extracted prescaler |
| correction of run (a) minus (b) over the change predicted from both runs' codes (must lie within 0.7 to 1.3) | 1.21 | 1.00 | 1.13 | loop bench |
| the same correction over Kp c Kf | 1.03 | 1.56 | 1.11 | loop bench |
| analog power in lock at 1.2 GHz, VDD + VDDO (mW) | 3.65 + 5.74 = 9.39 | 3.37 + 4.26 = 7.64 | 3.98 + 7.87 = 11.84 | loop bench, run (b) |
| prescaler power with R_hi at N = 23 and 1.0 GHz (mW), -40 / 125 C | 0.90 / 1.19 | 0.73 / 0.96 | 1.13 / 1.50 | div bench, extracted prescaler |
| loop gain set by GAIN_CAL over the design's, 85 cold starts | 0.982 to 1.056 | 0.913 to 1.065 | 0.972 to 1.039 | model bench, model |

## Plots

![DCO tuning at tt](plots/tuning_tt.png)

DCO frequency of every band at both ends of the fine code, at tt, -40 and
125 C (dco bench, schematic with the extracted prescaler as load, clean-clone run
of commit 9e6b018). The same plots at ss and ff are
`plots/tuning_ss.png` and `plots/tuning_ff.png`.

![Loop at tt](plots/lock_tt.png)

Phase error of the divider against the reference in the loop bench at tt
(schematics and the extracted prescaler). Left, the settling run with the behavioural oscillator and
dividers: the 200 ps reference step at 0.2 us. Right, ten reference cycles on
transistors, started with the divider 100 ps late. The plot is from the
clean-clone run of commit 9e6b018.

![Cold start at tt](plots/cold_start_tt.png)

Cold start from reset in the model at tt, N = 24: band search, load select, fine
FLL, acquisition, GAIN_CAL, step calibration and lock (model bench).

![Phase noise by source at tt](plots/phase_noise_tt.png)

Phase noise by source at tt, an estimate from simulated sensitivities and device
noise through the loop's transfer (model bench, noise budget).

![Prescaler layout](plots/prescaler_layout.png)

The prescaler's layout (`layout/prescaler.tcl`, 111.75 x 37.02 um): the three
flip-flops A, B and C from left to right with their load resistors above and
below, and the mc and pclk converter at the right. DRC-clean in the kit's KLayout
deck and Magic's rules and LVS-matched (`signoff run signoff/prescaler.toml`).
