* lyse-tick closed loop: the analog top on transistors around the real logic
* The run folder supplies loop_setup.spice: the reference waveform, the initial state with
* the supply currents (i_vdd, i_vddo) and the analysis (benches/pll_bench.py writes it).

* package: bond wire and pin on each supply and on the ground, into the analog top's own
* decoupling; node 0 is the board's ground
vdd vdd_pin 0 {vdd}
rpkg vdd_pin vdd_wire 0.2
lpkg vdd_wire VDD 1n
vddo vddo_pin 0 {vdd}
rpkg_ring vddo_pin vddo_wire 0.2
lpkg_ring vddo_wire VDDO 1n
rpkg_gnd VSS vss_wire 0.2
lpkg_gnd vss_wire vss_pin 1n
vss vss_pin 0 0

* The run starts from an operating point with every node held where the analog top was running,
* which draws no current. These sources draw the running current until t = 0, so the bond wires
* start out carrying it and the package does not ring.
iwire VDD VSS pwl(0 {i_vdd} 1p 0)
iwire_ring VDDO VSS pwl(0 {i_vddo} 1p 0)

* The logic sits on a supply of its own but returns its current through the chip's VSS, so the
* run's setup file draws the logic plan's 1.5 mW from VSS as pulses at the reference edges (ilogic).

* reference generator: 50 ohm source into the 1 pF pad
rsrc ref_src REF_IN 50
cpad REF_IN VSS 1p

* serializer clock load
cload CLK_OUT VSS 200f

xa VDD VDDO VSS REF_IN CLK_OUT ref_clk div_clk fclk late
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ l_en l_bt0 l_bt1 l_bt2 l_bt3 l_bt4 l_bt5 l_bt6 l_bm0 l_bm1
+ l_f0 l_f1 l_f2 l_f3 l_f4 l_f5 l_f6 l_d0 l_d1 l_d2
+ l_load l_p0 l_p1 l_p2 l_s0 l_s1 l_rst pll_analog

* analog side into the logic: 20 ps bridges, threshold at mid supply
.model to_logic adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=20p fall_delay=20p)
ain [div_clk rst_n q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 late fclk ref_clk]
+ [g_div g_rstn g_q15 g_q14 g_q13 g_q12 g_q11 g_q10 g_q9 g_q8 g_q7 g_q6 g_q5 g_q4 g_q3 g_q2 g_q1 g_q0 g_late g_fclk g_ref] to_logic

* the logic, co-simulated; each vector is listed from its top bit down
alogic [g_div g_rstn g_q15 g_q14 g_q13 g_q12 g_q11 g_q10 g_q9 g_q8 g_q7 g_q6 g_q5 g_q4 g_q3 g_q2 g_q1 g_q0 g_late g_fclk g_ref]
+ [m_err3 m_err2 m_err1 m_err0 m_c4 m_c3 m_c2 m_c1 m_c0 o_lol o_lock o_en o_rst o_s1 o_s0 o_p2 o_p1 o_p0 o_load
+  o_d2 o_d1 o_d0 o_f6 o_f5 o_f4 o_f3 o_f2 o_f1 o_f0 o_bm1 o_bm0 o_bt6 o_bt5 o_bt4 o_bt3 o_bt2 o_bt1 o_bt0] logic

* logic outputs as voltages: into the kit buffers of the analog top, and monitors
.model from_logic dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p)
aout [o_en o_bt0 o_bt1 o_bt2 o_bt3 o_bt4 o_bt5 o_bt6 o_bm0 o_bm1 o_f0 o_f1 o_f2 o_f3 o_f4 o_f5 o_f6 o_d0 o_d1 o_d2
+ o_load o_p0 o_p1 o_p2 o_s0 o_s1 o_rst]
+ [l_en l_bt0 l_bt1 l_bt2 l_bt3 l_bt4 l_bt5 l_bt6 l_bm0 l_bm1 l_f0 l_f1 l_f2 l_f3 l_f4 l_f5 l_f6 l_d0 l_d1 l_d2
+ l_load l_p0 l_p1 l_p2 l_s0 l_s1 l_rst] from_logic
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

* KLU factors this size several times faster than the default solver
.option klu

* Every run of this deck starts from a snapshot held by .ic, and Newton alone never finds that
* operating point at any corner. ngspice spent 100 iterations on it before it went to gmin
* stepping, so noopiter goes there at once. The held run at tt wrote the same currents to the
* last digit, in 12 CPU seconds instead of 20.
.option noopiter

* The XSPICE bridges make ngspice cut trtol from 7 to 1, which holds the ring's steps near 11 ps.
* xtrtol=2 lets them grow to the T/50 limit, and bypass skips devices whose terminals have not
* moved. Together they took the pair at tt from 11.0 to 7.5 CPU minutes a run on a loaded machine.
* Its figures at tt moved no more than a step limit 0.1 % shorter moves them alone, because one TDC
* code read differently in ten cycles shifts them by that much.
*   figure               before   these options   limit 0.1 % shorter
*   correction ratio     1.035    0.951           0.950
*   agree_pct            7.8      8.9             9.4
*   spur (dBc)           -54.0    -56.5           -52.9
*   power (mW)           10.672   10.674          10.673
* The free run uses the same options, so the pair's preset takes out their effect on the ring.
.option bypass=1 xtrtol=2

* A relative tolerance of 2e-3 takes a fifth off every whole-deck run (27 ns at tt: 2.05 CPU
* minutes at 1e-3, 1.64 at 2e-3). It slows the ring by 0.5 MHz, a third of a fine LSB, which
* the free run measures with this deck and the pair's preset takes out.
.option reltol=2e-3

.include loop_setup.spice
