* lyse-tick analog top: every block below the logic, with the logic's outputs entering through kit buffers

.subckt pll_analog VDD VDDO VSS REF_IN CLK_OUT ref_clk div_clk fclk late
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ l_en l_bt0 l_bt1 l_bt2 l_bt3 l_bt4 l_bt5 l_bt6 l_bm0 l_bm1
+ l_f0 l_f1 l_f2 l_f3 l_f4 l_f5 l_f6 l_d0 l_d1 l_d2
+ l_load l_p0 l_p1 l_p2 l_s0 l_s1 l_rst

* logic outputs into the analog
xben l_en VSS VSS VDD VDD en sky130_fd_sc_hd__buf_2
xbt0 l_bt0 VSS VSS VDD VDD bt0 sky130_fd_sc_hd__buf_2
xbt1 l_bt1 VSS VSS VDD VDD bt1 sky130_fd_sc_hd__buf_2
xbt2 l_bt2 VSS VSS VDD VDD bt2 sky130_fd_sc_hd__buf_2
xbt3 l_bt3 VSS VSS VDD VDD bt3 sky130_fd_sc_hd__buf_2
xbt4 l_bt4 VSS VSS VDD VDD bt4 sky130_fd_sc_hd__buf_2
xbt5 l_bt5 VSS VSS VDD VDD bt5 sky130_fd_sc_hd__buf_2
xbt6 l_bt6 VSS VSS VDD VDD bt6 sky130_fd_sc_hd__buf_2
xbm0 l_bm0 VSS VSS VDD VDD bm0 sky130_fd_sc_hd__buf_2
xbm1 l_bm1 VSS VSS VDD VDD bm1 sky130_fd_sc_hd__buf_2
xbf0 l_f0 VSS VSS VDD VDD f0 sky130_fd_sc_hd__buf_2
xbf1 l_f1 VSS VSS VDD VDD f1 sky130_fd_sc_hd__buf_2
xbf2 l_f2 VSS VSS VDD VDD f2 sky130_fd_sc_hd__buf_2
xbf3 l_f3 VSS VSS VDD VDD f3 sky130_fd_sc_hd__buf_2
xbf4 l_f4 VSS VSS VDD VDD f4 sky130_fd_sc_hd__buf_2
xbf5 l_f5 VSS VSS VDD VDD f5 sky130_fd_sc_hd__buf_2
xbf6 l_f6 VSS VSS VDD VDD f6 sky130_fd_sc_hd__buf_2
xbd0 l_d0 VSS VSS VDD VDD d0 sky130_fd_sc_hd__buf_2
xbd1 l_d1 VSS VSS VDD VDD d1 sky130_fd_sc_hd__buf_2
xbd2 l_d2 VSS VSS VDD VDD d2 sky130_fd_sc_hd__buf_2
xbld l_load VSS VSS VDD VDD load_sel sky130_fd_sc_hd__buf_2
xbp0 l_p0 VSS VSS VDD VDD p0 sky130_fd_sc_hd__buf_2
xbp1 l_p1 VSS VSS VDD VDD p1 sky130_fd_sc_hd__buf_2
xbp2 l_p2 VSS VSS VDD VDD p2 sky130_fd_sc_hd__buf_2
xbs0 l_s0 VSS VSS VDD VDD s0 sky130_fd_sc_hd__buf_2
xbs1 l_s1 VSS VSS VDD VDD s1 sky130_fd_sc_hd__buf_2
xbrs l_rst VSS VSS VDD VDD div_rst sky130_fd_sc_hd__buf_2

* on-chip decoupling: 30 x 30 um MIM units of 1.82 pF, 55 on VDDO (100 pF) and 110 on VDD (200 pF),
* about 0.15 mm2 under the supply straps
* The kit's MIM model ignores mult in ngspice, so m carries the count too.
* Three quarters of each bank sit behind a poly resistor of about sqrt(L / C), so that the banks do
* not ring with the bond wires (1 nH and 0.2 ohm on each of VDD, VDDO and VSS). Undamped, the poles
* of the supply network have Q 7.3 at 231 MHz and 14 at 447 MHz; damped, 1.7 at 242 MHz and 1.3 at
* 498 MHz, and at most 2.2 with the resistors 25 % low and the banks 10 % high (state-space poles of
* the package and banks with ideal parts, the values below).
xdecap_ring VDDO VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=14 m=14
xdamp_ring VDDO vddo_damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=41 m=41
xrdamp_ring vddo_damp VSS sky130_fd_pr__res_generic_po w=12 l=1
xdecap VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=28 m=28
xdamp VDD vdd_damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=82 m=82
xrdamp vdd_damp VSS sky130_fd_pr__res_generic_po w=16 l=1

* reference path
xrefbuf VDD VSS REF_IN ref_clk refbuf
xbias VDD VSS nbias pbias bias_bm

* oscillator and its taps
xdco VDDO VSS en bt0 bt1 bt2 bt3 bt4 bt5 bt6 bm0 bm1 f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 ring0 ring1 ring2 dco
xtap VDD VSS ring0 ck ckb tapbuf
xout VDD VSS ring1 CLK_OUT outbuf

* dividers
xcal VDD VSS ck fclk caldiv
xpre VDD VSS ck ckb mc load_sel nbias pclk prescaler
xcnt VDD VSS pclk p0 p1 p2 s0 s1 div_rst mc div_clk pscount

* phase detector
xtdc VDD VSS div_clk ref_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 late tdc
.ends
