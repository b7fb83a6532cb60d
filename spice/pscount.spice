* P and S counters behind the 4/5 prescaler, N = 4P + S
.subckt pscount VDD VSS pclk p0 p1 p2 s0 s1 rst mc div_clk

* j1 j2 j3 and the output flop: a shift counter of P states, modulus from p1 p0
* p2 is 1 for every legal P (4..6) and is left unconnected
Xj1 pclk d1 q1 q1b VDD VSS tspc_dff
Xj2 pclk q1 q2 q2b VDD VSS tspc_dff
Xj3 pclk q2 q3 q3b VDD VSS tspc_dff

* div_clk: high one pclk period in P
Xdiv pclk ddiv div_clk divb VDD VSS tspc_dff

* Every state rejoins the count within two pclk cycles, so P can change
* while the counter runs. rst clears it in four.
Xgate q2 q3 q3b div_clk p0 p1 s0 s1 rst d1 ddiv mc VDD VSS cnt_gate

.ends
