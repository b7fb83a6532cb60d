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
the frequency bends over as the code rises.

`dco_inv` is an inverter with a wide footer NMOS and a small hold PMOS, both on
`en`. Stages A and C tie `en` to VDD, and stage B gets the DCO's `en`. With en = 0
the footer opens and the hold PMOS pulls p1 high, so p0 settles low and p2 high.
Stage B is the gated one because no fine unit drives its output, which would
fight the hold device. All stages carry the footer so that they stay alike.

There is no header. At 1.8 V the bare ring sits close to its zero-temperature
point, and the drift at a fixed code over -40 to 125 C stays well inside the
20 % that tracking is designed for (table below). The ring's frequency moves
nearly twice as fast as its supply (`doc/crossings.md`), so any header drop
costs top band that we could not spare at ss.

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
for f0..f6. A unit is a 0.42/0.3 um input pair on the ring with the enable
devices at the rails (PMOS 0.42/1.0, NMOS 0.42/1.5). The long enable devices
set the unit's strength, and their position keeps their gates away from the
ring swing. Each bit's enable inverter is sized at weight / 4. The NMOS enables
of f4, f5 and f6 are large gates, so those bits drive them from a second local
inverter, and the logic's buffer only sees small inputs, and all bits switch at
nearly the same time.

## Dither units

The fine word's fraction reaches the ring through three small units, d0 and d1
of about a quarter LSB and d2 of about a half, driven by a first-order
sigma-delta on fclk in quarter-LSB steps (the logic's block note gives the
level table). Within each pair of levels a single quarter unit toggles.

The units exist to keep the modulator's idle tone off the reference. fclk is
f_dco / 8, so at N = 24 it is three times f_ref, and a fraction near 1/3 or
2/3 puts the modulator's fundamental within a few hundred kHz of 50 MHz; at
N = 16 a fraction of 1/2 puts it exactly there. The tone scales with the unit
that toggles. The worst line within 1 MHz of f_ref, 2 f_ref and 3 f_ref over
every fraction and N = 16..24, from each scheme's sequence alone with the fine
step of ff, -40 C (1.97 MHz), is (`tools/dither_tones.py`, analysis):

| scheme | worst tone (dBc) | jitter term |
|---|---|---|
| first order, 1 LSB units (before) | -38.0 | 1.47 ps at tt (model bench's budget) |
| second order (MASH 1-1), 1 LSB units | -35.1 | larger than first order above 1 MHz |
| first order, 1/2 LSB units | -44.1 | half |
| first order, 1/4 LSB units | -50.1 | a quarter, about 0.4 ps at tt |
| first order, 1 LSB units, randomised quantiser | noise, no line above -54 | about 1.3 times, 1.9 ps |

The second-order loop keeps a strong line because its output still repeats at
a third of fclk near 1/3. Half units miss the -45 dBc target at ff. A
randomised quantiser removes the lines, but its noise sits in the loop's
bandwidth and costs about a third more jitter. Quarter units meet the target
with about 5 dB to spare and cut the dither's jitter term by four, and they
keep the DCO's ports, so we chose them. The model's spur sweep, which closes
the loop around the measured units, gives the figures in the Measured section.

A whole tristate unit cannot be shrunk by its enable devices. With the enables
at 2 and 4 times their length, a unit still moved the ring by 0.89 and
0.97 LSB (tt, 27 C, band 26, DCO alone; exploratory runs, not kept), because
the long channel holds charge on the inner node that the input device hands to
the output at each edge. The pull-up half alone, with its input device at
0.42/0.45, scales well: it gave 0.27, 0.25 and 0.30 LSB at tt, ss (125 C) and
ff (-40 C) in the same runs. So d0 and d1 are that half unit, and d2 is two of
them in parallel (mult 2), which keeps d2 equal to d0 + d1 over PVT. Where d2
and d0 + d1 differ, the dither's mean steps as the fraction crosses 1/2, and
the loop cannot rest on one side of the step.

The four quarters add up to about one fine step: 1.05 code steps at band 26,
tt, and 0.75 at band 31, ss (the loop bench's fit, which switches all three
on at the lock point). Where they fall short of the step to the next whole code,
the fractions just below it are a gap that the loop crosses, and where they
pass it the dither's mean steps down there; the binary bank's own steps vary by
more than this from code to code. A unit's share of the band's mean fine step
is about a third smaller at band 31 than at band 16, so the model bench's DCO
sweep measures each unit alone at every curve band (the bands that band search
picks for 0.8, 1.0 and 1.2 GHz at each temperature end) and the model takes
them linear in the band between curve bands; they are not assumed.

## Tap and output buffers

`tapbuf` has one input inverter (3/6 um). ck comes from a second inverter (5/10
um) and ckb from an always-open pass gate (NMOS 2, PMOS 4 um) that has about the
same delay, so the two outputs follow the same node. Two inverters in series
would skew ck and ckb by the whole delay of the second inverter.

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
| d0, d1, d2 | in | dither units of about 1/4, 1/4 and 1/2 fine LSB, 1 = on (faster) |
| p0 | out | ring node C, into `tapbuf` |
| p1 | out | ring node B, into `outbuf` |
| p2 | out | ring node A, carries the dummy inside the DCO |

The loop deck can start the ring from the stopped state (p0 = 0, p1 = p2 = VDD)
with en = 1.

## Sizes

| part | devices (W/L in um) | why |
|---|---|---|
| `dco_inv` | PMOS 36/0.3, NMOS 18/0.3 | L = 0.3 for flicker, width sets the top band |
| | footer NMOS 54/0.15, hold PMOS 0.42/0.15 | footer costs little pull-down, hold only fights leakage |
| `dco_cap` unit | MIM 3.3 x 3.3 (24 fF), switch NMOS 1/0.15 | 31 units span 2.3x, switch RC about 10 ps |
| | plate PMOS 0.42/0.15 to the node, gate on the bit | holds an off plate at the node's level |
| `dco_tri` unit | input PMOS and NMOS 0.42/0.3 | smallest gate load on p0 |
| | enable PMOS 0.42/1.0, NMOS 0.42/1.5 | sets the fine step, Kf in the table below |
| | enable inverters NMOS 0.42, PMOS 0.84 /0.15, mult weight / 4 | edges keep up with the bit's load |
| dither unit d0, d1 | enable PMOS 0.42/1.0, input PMOS 0.42/0.45, no pull-down | a quarter LSB that scales over PVT |
| dither unit d2 | the same at mult 2 | equal to d0 + d1 |
| dummy on p2 | PMOS 6/0.15, NMOS 3/0.15 | same as the first stage of each buffer |
| `tapbuf` | 3/6, 5/10, pass gate 2 and 4 | aimed at skew under 30 ps over PVT |
| `outbuf` | 3/6, 10/20, 24/48 | aimed at edges under 80 ps into 200 fF |

Transistors: `dco_inv` 4 (five cells, 20), `dco_tri` 60, `dco_cap` 18 (three
banks, 54), dummy 2, so the DCO has 136. `tapbuf` and `outbuf` have 6 each.

## Measured

All figures are from schematics with estimated wire loads, from the dco bench
run as `signoff sim signoff/pll.toml dco --corner C --at temp=-40,125` on this
netlist. The bench drives every bit through `sky130_fd_sc_hd__buf_2`, loads the
tap buffer with `caldiv` and the prescaler (divide by 4, high-value load, with
its bias cell) and `outbuf` with 200 fF.

One transient steps through the codes while the ring runs on, and each code is
timed over one period once the ring has settled from the change: the third
period after it, or the sixth where a binary part comes in for seven thermometer
units (bands 23, 15 and 7), because the ring overshoots there (see the failure
note on the binary swap). Each code pauses just past the last rise it times, so
the next code comes in early in a period and the bench simulates three periods
a code (six at a swap). The time step stays at 1/50 of a period or finer, and
a new run starts from the stopped ring whenever the codes have slowed by 45 %,
six or seven runs for the 64 codes. A new run pauses after about four periods,
counts the rises so far and stops just past the fifth. `meas.bands` turns the
band table into the figures. Power is read over two periods at fine 64 in the
band nearest 1.2 GHz, in a run of its own.

The bench runs with KLU in place of the default Sparse solver. On the same
schedule the two agree to 0.01 % at tt, -40 C and to 0.05 % at ff, -40 C, and
KLU takes about a sixth less CPU. Against the bench before this schedule (the
clean-clone run of commit 2716a20), every code is timed over the same period
after its change, and the band tables agree within 0.05 % at all six corners
and temperatures. CPU per run, one process each, the two benches run back to
back while the machine carried four to five other simulations:

| corner, temp | before (min) | now (min) |
|---|---|---|
| tt -40 C | 4.9 | 3.2 |
| tt 125 C | 2.8 | 2.5 |
| ss -40 C | 4.3 | 3.1 |
| ss 125 C | 3.7 | 2.5 |
| ff -40 C | 3.9 | 2.5 |
| ff 125 C | 3.2 | 2.1 |

The six runs took 22.9 CPU minutes before and 15.9 now. The load of the
machine moves these figures by about 15 % (the bench before took 4.3 minutes
at tt, -40 C on an idle machine). The runs at tt and ss, -40 C, stay above 2.5
minutes, because each of 64 codes needs its three periods at 1/50 period and
eight runs start from the stopped ring, the power reading's included. A coarser
step moves the band table (1/45 period reads 0.01 % low, 1/35 period 0.1 %
low), and timing a code one period earlier reads it up to 0.1 % low, or 0.6 %
off after a new run.

A reading is a single period, and a single period carries about 0.02 % from the
time grid. At a step of 1/50 period, a steady code's period alternates by
0.05 % from cycle to cycle, and any change in the run (the solver, the pause
times) shifts the grid's phase against the ring. Step max and fine / step divide
by a band step of 3 to 6 %, so they move by up to 0.6 % between runs that differ
only in numerics (4.59 and 4.57 % step max at tt, -40 C, before and now). The
outbuf power averages sharp current pulses over two periods, and it moves by up
to 1 % in the same way. Time steps 0.999 to 1.001 times as long gave 1.828 to
1.849 mW at ff, -40 C. The figures below come from the runs of the bench as it
stands.

| corner, temp | f lowest (GHz) | f highest (GHz) | overlap min (%) | step max (%) | fine / step | Kf near 1.2 GHz (MHz) | Kf near 1.0 GHz (MHz) | band nearest 1.2 GHz | f there at fine 64 (GHz) | DCO (mW) | outbuf (mW) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt 1.8 V -40 C | 0.509 | 1.682 | 78.5 | 4.57 | 3.94 | 1.81 | 1.56 | 25 | 1.196 | 5.86 | 1.63 |
| tt 1.8 V 125 C | 0.504 | 1.552 | 77.1 | 4.57 | 3.76 | 1.63 | 1.45 | 26 | 1.190 | 5.88 | 1.72 |
| ss 1.71 V -40 C | 0.363 | 1.331 | 69.2 | 5.92 | 2.88 | 1.66 | 1.41 | 31 | 1.241 | 4.15 | 1.53 |
| ss 1.71 V 125 C | 0.383 | 1.291 | 68.6 | 5.05 | 3.04 | 1.34 | 1.24 | 31 | 1.217 | 4.35 | 1.57 |
| ff 1.89 V -40 C | 0.693 | 2.074 | 85.6 | 3.38 | 5.66 | 1.97 | 1.68 | 18 | 1.213 | 7.96 | 1.83 |
| ff 1.89 V 125 C | 0.646 | 1.826 | 81.1 | 4.12 | 4.52 | 1.87 | 1.60 | 21 | 1.208 | 7.64 | 2.00 |

The columns "fine / step" and "step max" cover the adjacent pairs with a band
reaching into 0.8 to 1.2 GHz, and Kf is the mean fine step of the band whose
mid-range lies nearest the frequency. The fastest band stays below the top of
the caldiv bench's sweep at every corner, which the bench also prints as
`f_highest_over_caldiv_top` (0.86 at ff, -40 C).

The tuning curves are in `doc/plots/tuning_tt.png`, `tuning_ss.png` and
`tuning_ff.png`, drawn by `tools/plots.py tuning` from the band tables of the
clean-clone run, which differ from the tables above by 0.05 % at most.

Drift at a fixed code from -40 to 125 C, from the band tables of the runs
above (the clean-clone tables give the same to the digit):

| corner | band 0 | band 31 | all codes |
|---|---|---|---|
| tt | -2.3 to -1.0 % | -7.7 to -5.5 % | -7.7 to -1.0 % |
| ss | +3.9 to +5.7 % | -3.0 to +0.1 % | -3.0 to +5.7 % |
| ff | -7.6 to -6.9 % | -12.0 to -10.5 % | -12.0 to -6.9 % |

### Dither

From the loop bench at each corner (commit d9c5285, schematic): the fit switches
all three units on at the lock point, and blockfit's DCO sweep gives their
shares; the model's spur sweep locks the model at every fraction at N = 16,
20, 23 and 24 on those parameters, noise off.

| corner | band, code at the lock point | d0, d1, d2 (MHz) | code step (MHz) | model's worst tone (dBc, fraction, N) | run (b) on transistors (dBc) |
|---|---|---|---|---|---|
| tt 1.8 V 27 C | 26, 53 | 0.451, 0.461, 0.903 | 1.733 | -52.8 (0.875, 16) | -40.3 |
| ss 1.71 V 125 C | 31, 49 | 0.265, 0.262, 0.499 | 1.364 | -55.7 (0.875, 16) | -41.1 |
| ff 1.89 V -40 C | 18, 56 | 0.619, 0.570, 1.082 | 1.938 | -50.5 (0.168, 24) | -40.7 |

Run (b) sits at the model's worst fraction for N = 24, and its spur is set by the
logic's return current in the deck's ground, not by the dither (the loop's
bring-up note). With the logic's pulses left out, run (b) at tt read -50.6 dBc.
The noise budget's dither term (`model/noise_budget.py` on the tt parameters
above) is 0.56 ps at -40 C and 0.39 ps at 125 C, against 1.70 and 1.54 ps for
units of one LSB.

### Superseded

Earlier versions of this note quoted hand runs of the netlists from before the
plate fix, with ideal bit sources, which were not kept: the fine-step curve and
the carries in band 26, the dither units against f0, the code for 1.2 GHz, the
power at band 26, fine 52, band 31 at fine 111 and band 0 at fine 16 over the
corners, the ck/ckb skew, the output edge and duty, the start-up of the ring,
the spread of the fine step with three equal stages, the switching times of
the fine bits, the supply sensitivity at band 26, and a trial PMOS header.
No committed bench measures these now, so they are superseded and no longer
quoted. The supply sensitivity is measured again at the corner crossings
(`doc/crossings.md`).

## Open points

- The dither units add 1.05 code steps at band 26, tt, but 0.75 at band 31, ss
  (the loop bench's fit). The gap this leaves below each whole code at ss is
  crossed by the loop; larger quarters would close it at the cost of the tone
  (a third larger unit is 2.5 dB) and a larger overlap at band 16.

- Fine range against the largest band step is lowest at ss, -40 C (table
  above), where 1.2 GHz falls in the top bands and a unit is 6 % of the node.
  A smaller unit would cost band 0's reach at ff, -40 C, and a stronger fine
  bank would take Kf above 2 MHz at ff.
- Phase noise, mismatch and the extracted ring are not simulated yet. An
  extracted ring can run well below its schematic, and the top band has only
  8 % to spare at ss, 125 C.
