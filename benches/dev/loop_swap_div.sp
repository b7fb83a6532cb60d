* development loop: DCO and dividers on transistors, TDC still a stand-in

vdd VDD 0 {vdd}
vss VSS 0 0
vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd})
.include reference.spice

* logic outputs into the oscillator through kit buffers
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

xdco VDD VSS en bt0 bt1 bt2 bt3 bt4 bt5 bt6 bm0 bm1 f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 ring0 ring1 ring2 dco
xtap VDD VSS ring0 ck ckb tapbuf
xout VDD VSS ring1 CLK_OUT outbuf
cload CLK_OUT VSS 200f
xbld l_load VSS VSS VDD VDD load_sel sky130_fd_sc_hd__buf_2
xbp0 l_p0 VSS VSS VDD VDD p0 sky130_fd_sc_hd__buf_2
xbp1 l_p1 VSS VSS VDD VDD p1 sky130_fd_sc_hd__buf_2
xbp2 l_p2 VSS VSS VDD VDD p2 sky130_fd_sc_hd__buf_2
xbs0 l_s0 VSS VSS VDD VDD s0 sky130_fd_sc_hd__buf_2
xbs1 l_s1 VSS VSS VDD VDD s1 sky130_fd_sc_hd__buf_2
xbrs l_rst VSS VSS VDD VDD div_rst sky130_fd_sc_hd__buf_2
xbias VDD VSS nbias pbias bias_bm
xcal VDD VSS ck fclk caldiv
xpre VDD VSS ck ckb mc load_sel nbias pclk prescaler
xcnt VDD VSS pclk p0 p1 p2 s0 s1 div_rst mc rdiv_clk pscount
* TDC start input (estimate)
cstart rdiv_clk VSS 10f
.ic v(ring0)=0 v(ring1)={vdd}

.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
ain [ref_clk rst_n fclk rdiv_clk] [g_ref g_rstn g_fclk g_div] to_logic
vzero zero 0 0
azero [zero] [g_zero] to_logic

* din from its top bit down: q_in[15:0] late_in div_in fclk_in ck_in rst_n ref_clk
alogic [g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero
+ g_zero g_div g_fclk g_zero g_rstn g_ref]
+ [m_err3 m_err2 m_err1 m_err0 m_c4 m_c3 m_c2 m_c1 m_c0 o_lol o_lock o_en o_rst o_s1 o_s0 o_p2 o_p1 o_p0 o_load
+  o_d2 o_d1 o_d0 o_f6 o_f5 o_f4 o_f3 o_f2 o_f1 o_f0 o_bm1 o_bm0 o_bt6 o_bt5 o_bt4 o_bt3 o_bt2 o_bt1 o_bt0
+  p_fclk p_div] dev
.model dev d_cosim simulation="ivlng" sim_args=["./dev_top"] delay=300p

.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
aout [o_en o_bt0 o_bt1 o_bt2 o_bt3 o_bt4 o_bt5 o_bt6 o_bm0 o_bm1 o_f0 o_f1 o_f2 o_f3 o_f4 o_f5 o_f6 o_d0 o_d1 o_d2
+ o_load o_p0 o_p1 o_p2 o_s0 o_s1 o_rst]
+ [l_en l_bt0 l_bt1 l_bt2 l_bt3 l_bt4 l_bt5 l_bt6 l_bm0 l_bm1 l_f0 l_f1 l_f2 l_f3 l_f4 l_f5 l_f6 l_d0 l_d1 l_d2
+ l_load l_p0 l_p1 l_p2 l_s0 l_s1 l_rst] from_logic
amon [o_lock o_lol m_c0 m_c1 m_c2 m_c3 m_c4 m_err0 m_err1 m_err2 m_err3 p_div]
+ [lock lol c0 c1 c2 c3 c4 err0 err1 err2 err3 div_clk] from_logic
rlock lock 0 1meg
rlol lol 0 1meg
rc0 c0 0 1meg
rc1 c1 0 1meg
rc2 c2 0 1meg
rc3 c3 0 1meg
rc4 c4 0 1meg
re0 err0 0 1meg
re1 err1 0 1meg
re2 err2 0 1meg
re3 err3 0 1meg
rdiv div_clk 0 1meg

.option klu
.control
save v(ref_clk) v(div_clk) v(lock) v(lol) v(c0) v(c1) v(c2) v(c3) v(c4) v(err0) v(err1) v(err2) v(err3)
tran 16.67p {tstop} 0 16.67p
wrdata loop.txt v(ref_clk) v(div_clk) v(lock) v(lol) v(c0) v(c1) v(c2) v(c3) v(c4) v(err0) v(err1) v(err2) v(err3)
.endc
