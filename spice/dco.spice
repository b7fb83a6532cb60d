* Three-stage ring DCO with MIM coarse bands and a tristate fine bank
.subckt dco VDD VSS en bt0 bt1 bt2 bt3 bt4 bt5 bt6 bm0 bm1 f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 p0 p1 p2

* Stage A (p0 -> p2) is one inverter cell and carries the whole fine bank, while
* stages B and C are two cells each. The weak stage takes about half the period,
* which keeps the fine step within 1.4x over the middle of the code.
xa VDD VSS p0 p2 VDD dco_inv
xfine VDD VSS p0 p2 f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 dco_tri

* stage B gates the ring: en = 0 holds p1 high, so p0 low and p2 high
xb1 VDD VSS p2 p1 en dco_inv
xb2 VDD VSS p2 p1 en dco_inv

* stage C
xc1 VDD VSS p1 p0 VDD dco_inv
xc2 VDD VSS p1 p0 VDD dco_inv

* coarse bank on every node
xk0 VDD VSS p0 bt0 bt1 bt2 bt3 bt4 bt5 bt6 bm0 bm1 dco_cap
xk1 VDD VSS p1 bt0 bt1 bt2 bt3 bt4 bt5 bt6 bm0 bm1 dco_cap
xk2 VDD VSS p2 bt0 bt1 bt2 bt3 bt4 bt5 bt6 bm0 bm1 dco_cap

* dummy on p2, the size of the first inverter of tapbuf and outbuf
XMD1 dummy p2 VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=6 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1
XMD2 dummy p2 VSS VSS sky130_fd_pr__nfet_01v8 L=0.15 W=3 nf=1 ad='int((nf+1)/2) * W/nf * 0.29' as='int((nf+2)/2) * W/nf * 0.29'
+ pd='2*int((nf+1)/2) * (W/nf + 0.29)' ps='2*int((nf+2)/2) * (W/nf + 0.29)' nrd='0.29 / W' nrs='0.29 / W' sa=0 sb=0 sd=0 mult=1 m=1

.ends
