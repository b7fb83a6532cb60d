# Layout: LVS stopped on the schematics' wire-load estimates

**What failed.** LVS in the first `signoff run signoff/prescaler.toml --only
drc,lvs,pex` stopped before matching. The schematic held ideal elements that
cannot be drawn: Cq and Cqb in every latch, and Cpclk, Cmcp, Cmcn and Clsb in
the converter.

**Cause.** These capacitors are the wire loads that the schematics estimate
for simulation, and the netlists of `make netlist` carry them.

**Fix.** The comparison uses the three cells netlisted a second time without
them (build/netlist/lvs/). The capacitors are marked `lvs_ignore=open` in the
schematics, and xschem leaves them out when it runs with `lvs_ignore` set. The
simulation netlists keep the estimates until the extracted prescaler replaces
them. LVS then matched 92 devices and 8 ports.
