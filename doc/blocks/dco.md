# DCO, tap buffer and output buffer

The oscillator is a three-stage inverter ring at full supply. Every ring node
carries a coarse bank of MIM capacitors behind NMOS switches, and one stage
carries a bank of tristate drivers for fine tuning. The tap buffer turns ring
node p0 into the prescaler's ck/ckb pair, the output buffer turns p1 into the
serializer clock, and a dummy inverter loads p2 the same way.

## Ring

Stage A (p0 to p2) is one `dco_inv` cell with the fine bank beside it. Stages B
(p2 to p1) and C (p1 to p0) are two `dco_inv` cells in parallel each, so stage A
takes about half of the period. We made the ring uneven on purpose: the fine
bank only speeds up stage A, and the smaller A's share of the period, the more
the frequency bends over as the code rises. With three equal stages the fine step
fell by 1.75x inside the middle 3/4 of the code, and with this ring it falls by
1.4x.

`dco_inv` is an inverter with a wide footer NMOS and a small hold PMOS, both on
`en`. Stages A and C tie `en` to VDD, and stage B gets the DCO's `en`. With en = 0
the footer opens and the hold PMOS pulls p1 high, so p0 settles low and p2 high.
Stage B is the gated one because no fine unit drives its output, which would
fight the hold device. All stages carry the footer so that they stay alike.

There is no header. At 1.8 V the bare ring sits close to its zero-temperature
point, and the drift at a fixed code over -40 to 125 C is within -12 to +6 %
at every corner (table below), inside the 20 % that tracking is designed for.
The ring's frequency moves about 2.2 % for each 1 % of supply (band 26, tt 27 C),
so any header drop costs top band that we could not spare at ss. In an early hand
run a 100/0.3 um PMOS header with its gate at VSS took 16 % off band 31.

## Coarse bank

`dco_cap` holds seven thermometer units (bt0..bt6) and two binary parts, bm0 (8
units) and bm1 (16 units), each a `cap_mim_m3_1` from the node to a switch NMOS to
VSS. The binary parts are single devices with MF = 8 and 16 and switches of mult 8
and 16. A bit at 1 connects its capacitor, and the logic connects 31 - band units,
so band 0 is the slowest. Seven of every eight band steps toggle one thermometer
unit. The other steps swap seven units for a binary part, and they come out within
the spread of the neighbouring steps.

An open switch would leave its capacitor's lower plate floating, and such a plate
settles over microseconds through the switch's junction leakage. The frequency
then drifts by about 2 MHz/us after every band change, faster than the integrator
can follow (see the failure note on floating plates). A minimum PMOS from each
plate to its ring node, gated by the unit's bit, holds an off plate at the node's
level, so the off unit carries no charge and the band is settled from the first
cycles.

## Fine bank

`dco_tri` has one unit cell repeated as single devices with mult 1, 2, ... 64
for f0..f6, and mult 1 for each of the dither units d0..d2. A unit is a
0.42/0.3 um input pair on the ring with the enable devices at the rails (PMOS
0.42/1.0, NMOS 0.42/1.5). The long enable devices set the unit's strength, and
their position keeps their gates away from the ring swing. Each bit's enable
inverter is sized at weight / 4. The NMOS enables of f4, f5 and f6 are large
gates, so those bits drive them from a second local inverter, and the logic's
buffer only sees small inputs. All bits then switch within about 0.3 ns of each
other (0.42 ns at ss -40 C).

## Tap and output buffers

`tapbuf` has one input inverter (3/6 um). ck comes from a second inverter (5/10
um) and ckb from an always-open pass gate (NMOS 2, PMOS 4 um) that has about the
same delay, so the two outputs follow the same node. Two inverters in series
would skew ck and ckb by the second inverter's delay, 35 to 55 ps with the
dividers on ck.

`outbuf` is a chain of three inverters, 3/6, 10/20 and 24/48 um at L = 0.15, into
the 200 fF load. Its first stage, the tap buffer's first stage and the dummy on
p2 are the same size, so the three ring nodes see the same tap load.

## Ports

| port | direction | meaning |
|---|---|---|
| VDD, VSS | supply | ring, banks and enable drive |
| en | in | 1 runs the ring, 0 holds p0 low, p1 and p2 high |
| bt0..bt6 | in | thermometer units of the coarse bank, 1 = connected (slower) |
| bm0, bm1 | in | binary coarse parts of 8 and 16 units |
| f0..f6 | in | fine bank, binary, f0 the LSB, 1 = enabled (faster) |
| d0..d2 | in | dither units, one fine LSB each |
| p0 | out | ring node C, into `tapbuf` |
| p1 | out | ring node B, into `outbuf` |
| p2 | out | ring node A, carries the dummy inside the DCO |

The loop deck can start the ring from the stopped state (p0 = 0, p1 = p2 = VDD)
with en = 1. Its frequency comes within 0.3 % of the settled value in five cycles
and within 0.1 % in ten (band 26, tt 27 C), so the bench's average over cycles 4
to 10 reads about 0.2 % high.

## Sizes

| part | devices (W/L in um) | why |
|---|---|---|
| `dco_inv` | PMOS 36/0.3, NMOS 18/0.3 | L = 0.3 for flicker, width sets the top band |
| | footer NMOS 54/0.15, hold PMOS 0.42/0.15 | footer costs little pull-down, hold only fights leakage |
| `dco_cap` unit | MIM 3.3 x 3.3 (24 fF), switch NMOS 1/0.15 | 31 units span 2.3x, switch RC about 10 ps |
| | plate PMOS 0.42/0.15 to the node, gate on the bit | holds an off plate at the node's level |
| `dco_tri` unit | input PMOS and NMOS 0.42/0.3 | smallest gate load on p0 |
| | enable PMOS 0.42/1.0, NMOS 0.42/1.5 | one unit is about 1.7 MHz near 1.2 GHz |
| | enable inverters NMOS 0.42, PMOS 0.84 /0.15, mult weight / 4 | edges keep up with the bit's load |
| dummy on p2 | PMOS 6/0.15, NMOS 3/0.15 | same as the first stage of each buffer |
| `tapbuf` | 3/6, 5/10, pass gate 2 and 4 | skew within 30 ps over PVT |
| `outbuf` | 3/6, 10/20, 24/48 | edges under 80 ps into 200 fF |

Transistors: `dco_inv` 4 (five cells, 20), `dco_tri` 66, `dco_cap` 18 (three
banks, 54), dummy 2, so the DCO has 142. `tapbuf` and `outbuf` have 6 each.

## Measured

All figures are from schematics with estimated wire loads.

The dco bench (`signoff sim signoff/pll.toml dco --corner C`) runs every band at
fine 0 and 127 with the bits driven through `sky130_fd_sc_hd__buf_2`, the tap
buffer into `caldiv` and the prescaler (divide by 4, high-value load, with its
bias cell), and `outbuf` into 200 fF. `meas.bands` turns its band table into the
figures. Power is read at fine 64 in the band nearest 1.2 GHz (band 25 or 26 at
tt). One corner at one temperature takes 6.6 to 7.7 minutes of CPU. The table is
from the runs after the plate fix (`build/sim-dco2-tt`, `-ss`, `-ff`).

| corner, temp | f lowest (GHz) | f highest (GHz) | overlap min (%) | step max (%) | fine / step | Kf near 1.2 GHz (MHz) | Kf near 1.0 GHz (MHz) | DCO (mW) | outbuf (mW) |
|---|---|---|---|---|---|---|---|---|---|
| tt -40 C | 0.509 | 1.681 | 78.4 | 4.60 | 3.90 | 1.80 | 1.56 | 5.86 | 1.62 |
| tt 125 C | 0.504 | 1.550 | 77.0 | 4.57 | 3.75 | 1.62 | 1.44 | 5.89 | 1.71 |
| ss 1.71 V -40 C | 0.363 | 1.330 | 69.1 | 5.91 | 2.89 | 1.65 | 1.41 | 4.14 | 1.52 |
| ss 1.71 V 125 C | 0.383 | 1.289 | 68.4 | 5.06 | 3.06 | 1.33 | 1.24 | 4.35 | 1.56 |
| ff 1.89 V -40 C | 0.693 | 2.072 | 85.8 | 3.34 | 5.72 | 1.97 | 1.67 | 7.96 | 1.83 |
| ff 1.89 V 125 C | 0.645 | 1.823 | 81.0 | 4.13 | 4.51 | 1.86 | 1.59 | 7.66 | 1.98 |

The columns "fine / step" and "step max" cover the adjacent pairs with a band
reaching into 0.8 to 1.2 GHz, and Kf is the mean fine step of the band whose
mid-range lies nearest the frequency.

Drift at a fixed code from -40 to 125 C, from the same band tables:

| corner | band 0 | band 31 | all codes |
|---|---|---|---|
| tt | -1.0 to -2.3 % | -5.4 to -7.6 % | -7.6 to -1.0 % |
| ss | +3.8 to +5.7 % | -2.8 to +0.2 % | -2.8 to +5.7 % |
| ff | -6.8 to -7.7 % | -10.4 to -11.9 % | -11.9 to -6.8 % |

The fine code, the dither and the buffers were measured in hand runs of the
netlists before the plate fix, with ideal bit sources (tt 1.8 V 27 C unless
stated). The fix lowers a band by about 0.5 % (band 26 at fine 51: 1.1994 to
1.1939 GHz with 23 fF on ck and ckb), so the codes below are that much high. The rows on
the fine code and the band ends had 20 fF on each of ck and ckb in place of the
prescaler, and the buffer rows had the prescaler itself.

| figure | value |
|---|---|
| band 26 at fine 0, 64, 127 | 1.0996, 1.2241, 1.3197 GHz |
| 1.2 GHz | band 26 at fine 50 (fine 52 gives 1.2030 GHz) |
| fine step in band 26 | 2.14 MHz at codes 0 to 16, 1.76 at 48 to 64, 1.44 at 96 to 111, 1.40 at 111 to 127 |
| fine step near 1.0 GHz (band 21, codes 56 to 72) | 1.46 MHz |
| carries 31/32, 63/64, 95/96 in band 26 | 2.60, 2.28, 1.94 MHz, about 0.3 LSB above the local step |
| dither units d0, d1, d2 against f0 | 1.63 to 1.66 MHz each, d0 equal to f0 within 0.01 MHz |
| power at 1.2 GHz (band 26, fine 52) | DCO 5.73 mW, outbuf 1.67 mW |
| band 31 at fine 111, least over corners | 1.292 GHz (ss 125 C) |
| band 0 at fine 16, most over corners | 0.719 GHz (ff -40 C) |
| ck/ckb skew near 1.2 GHz over corners | -16 to +22 ps |
| output edge (20 to 80 %) and duty near 1.2 GHz over corners | 37 to 65 ps, 48.1 to 50.3 % |

## Open points

- Fine range against the largest band step reaches 3.8 at tt and ff but only
  2.9 at ss -40 C, where 1.2 GHz falls in the top bands and a unit is 6 % of the
  node. A smaller unit would cost band 0's reach at ff -40 C, and a stronger fine
  bank would take Kf above 2 MHz at ff. The step still leaves the fine jump of a
  band change inside the middle 3/4 of the code.
- Phase noise, mismatch and the extracted ring are not simulated yet. An extracted
  ring can run well below its schematic, and the top band has 8 % to spare at
  ss 125 C.
