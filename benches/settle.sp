* lyse-tick settling run: behavioural DCO and dividers, reference buffer and TDC on transistors
* The run folder supplies settle_setup.spice: the oscillator's fit, the reference
* waveform, the logic model and the analysis (benches/pll_bench.py writes it per corner).

* package: bond wire and pin on VDD and on the ground, into the 200 pF that the analog top puts
* on VDD, three quarters of it damped as there; node 0 is the board's ground
vdd vdd_pin 0 {vdd}
rpkg vdd_pin vdd_wire 0.2
lpkg vdd_wire VDD 1n
rpkg_gnd VSS vss_wire 0.2
lpkg_gnd vss_wire vss_pin 1n
vss vss_pin 0 0
xdecap VDD VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=28 m=28
xdamp VDD vdd_damp sky130_fd_pr__cap_mim_m3_1 w=30 l=30 mult=82 m=82
xrdamp vdd_damp VSS sky130_fd_pr__res_generic_po w=16 l=1

* reference generator: 50 ohm source into the 1 pF pad
rsrc ref_src REF_IN 50
cpad REF_IN VSS 1p
xrefbuf VDD VSS REF_IN ref_clk refbuf

* divider output into the TDC through a kit buffer, as the counter's last stage drives it
xbdiv div_o VSS VSS VDD VDD div_clk sky130_fd_sc_hd__buf_2
xtdc VDD VSS div_clk ref_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 late tdc

* analog side into the logic: 20 ps bridges, threshold at mid supply
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
ain [div_clk rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 late fclk ref_clk]
+ [g_div g_rstn g_q15 g_q14 g_q13 g_q12 g_q11 g_q10 g_q9 g_q8 g_q7 g_q6 g_q5 g_q4 g_q3 g_q2 g_q1 g_q0 g_late g_fclk g_ref] to_logic

* the logic, co-simulated; each vector is listed from its top bit down
alogic [g_div g_rstn g_q15 g_q14 g_q13 g_q12 g_q11 g_q10 g_q9 g_q8 g_q7 g_q6 g_q5 g_q4 g_q3 g_q2 g_q1 g_q0 g_late g_fclk g_ref]
+ [m_err3 m_err2 m_err1 m_err0 m_c4 m_c3 m_c2 m_c1 m_c0 o_lol o_lock o_en o_rst o_s1 o_s0 o_p2 o_p1 o_p0 o_load
+  o_d2 o_d1 o_d0 o_f6 o_f5 o_f4 o_f3 o_f2 o_f1 o_f0 o_bm1 o_bm0 o_bt6 o_bt5 o_bt4 o_bt3 o_bt2 o_bt1 o_bt0] logic

* fine word and dither into the behavioural oscillator, monitors out
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
aout [o_f0 o_f1 o_f2 o_f3 o_f4 o_f5 o_f6 o_d0 o_d1 o_d2]
+ [f0 f1 f2 f3 f4 f5 f6 d0 d1 d2] from_logic
amon [o_lock o_lol m_c0 m_c1 m_c2 m_c3 m_c4 m_err0 m_err1 m_err2 m_err3]
+ [lock lol c0 c1 c2 c3 c4 err0 err1 err2 err3] from_logic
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

.option klu

* bypass skips devices whose terminals have not moved, and took the run at tt from 15.7 to 12.0 CPU
* minutes on a loaded machine. At tt, ss and ff the lock flag rose on the same reference cycle as
* without it and the settling time came out the same to 1 ns. The mean phase error over each
* half microsecond after the step moved by at most 1.5 ps, as a 0.1 % change of reltol moves it.
* The error of the last cycle moved by up to 8 ps (6.0 to 14.1 ps at tt), since any change of the
* time steps shifts the dither's pattern, which makes the error in lock wander by about 10 ps.
* The TDC's own bench runs with bypass too. trtol stays at the 1 that the XSPICE devices set,
* because xtrtol=7 moved the phase error before the step by 5 to 8 ps at every corner.
.option bypass=1

* A relative tolerance of 2e-3, as the whole deck has, took the run at tt from 3.6 to 2.6 CPU
* minutes. The lock flag rose at 1.861 us in both, the error came within 30 ps 0.441 us after the
* step in both, and the mean error of the last 20 cycles moved from 10.6 to 9.2 ps.
.option reltol=2e-3

.include settle_setup.spice
