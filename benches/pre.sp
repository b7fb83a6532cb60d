Prescaler bench: the prescaler alone behind the tap buffer, loaded by the P/S counter, load select and its /4 and /5 periods with both loads
.include ../build/netlist/subckt/tapbuf.spice
.include ../build/netlist/subckt/bias_bm.spice
.include ../build/netlist/subckt/tspc_dff.spice
.include ../build/netlist/subckt/cnt_gate.spice
.include ../spice/pscount.spice
.param benchkind=1
.include divider_runs.sp

.end
