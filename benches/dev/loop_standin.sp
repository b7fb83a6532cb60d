* development loop: the real logic around stand-ins for DCO, dividers and TDC


.include reference.spice
vrst rst_n 0 pwl(0 0 1n 0 1.02n {vdd})

.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
ain [ref_clk rst_n] [g_ref g_rstn] to_logic
vzero zero 0 0
azero [zero] [g_zero] to_logic

* din lists from its top bit down: q_in[15:0] late_in div_in fclk_in ck_in rst_n ref_clk
alogic [g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero g_zero
+ g_zero g_zero g_zero g_zero g_rstn g_ref]
+ [m_err3 m_err2 m_err1 m_err0 m_c4 m_c3 m_c2 m_c1 m_c0 o_lol o_lock o_en o_rst o_s1 o_s0 o_p2 o_p1 o_p0 o_load
+  o_d2 o_d1 o_d0 o_f6 o_f5 o_f4 o_f3 o_f2 o_f1 o_f0 o_bm1 o_bm0 o_bt6 o_bt5 o_bt4 o_bt3 o_bt2 o_bt1 o_bt0
+  p_fclk p_div] dev
.model dev d_cosim simulation="ivlng" sim_args=["./dev_top"] delay=20p

.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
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

.control
tran 20p {tstop} 0 20p
wrdata loop.txt v(ref_clk) v(div_clk) v(lock) v(lol) v(c0) v(c1) v(c2) v(c3) v(c4) v(err0) v(err1) v(err2) v(err3)
.endc
.end
