# Layout: devices off their places by the generator's contact shift

**What failed.** The first latch cell, checked with Magic's full DRC rules,
had the read and latch devices 0.19 um apart (diff/tap.3, 0.27 um), where the
script had left 0.5 um.

**Cause.** The kit's transistor generator centres a device's bounding box. With
a gate contact on one end only, the diffusion moves 0.155 um away from that
contact for an NMOS and 0.18 um for a PMOS (whose contact sits 0.045 um
further out). Turned on its side, that shift lands along x, and every wire
drawn to the computed strips would have missed by the same amount.

**Fix.** `mos` and `mos_flat` in `layout/cml_lib.tcl` place a device by the
centre of its diffusion and return the strips and contacts where the generator
really draws them. The returned rectangles were compared with a flattened copy
of each device kind, and the latch's extraction then showed every transistor
on its schematic nets.
