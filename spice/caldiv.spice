* Static /8 of the ring for calibration counts and the fast logic clock
.subckt caldiv VDD VSS ck fclk

* three toggle flops in ripple, each clocked by the static q of the one before
Xt1 ck t1b t1 t1b VDD VSS tspc_dff
Xt2 t1 t2b t2 t2b VDD VSS tspc_dff
Xt3 t2 t3b fclk t3b VDD VSS tspc_dff

.ends
