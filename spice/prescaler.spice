* Dual-modulus 4/5 prescaler: three super-dynamic flip-flops clocked at the input rate
.subckt prescaler VDD VSS ck ckb mc load_sel nbias pclk

* A = not (B or C): the operation stage
xa VDD VSS bp bn cp cn ck ckb ap an nbias load_sel_b load_sel oe_latch

* B follows A: A and B alone form the divide-by-4 loop
xb VDD VSS ap an ck ckb bp bn nbias load_sel_b load_sel sd_latch

* C = B and mc: the odd/even stage adds the fifth state 001 when mc = 1
xc VDD VSS bn bp mcn mcp ck ckb cp cn nbias load_sel_b load_sel oe_latch

* pclk = not B rises just after the edge that samples mc, so mc has a whole pclk
* period to settle. mc itself enters as a CML pair (mcp, mcn).
xcv VDD VSS bn bp nbias pclk mc mcp mcn load_sel load_sel_b cml2cmos
.ends
