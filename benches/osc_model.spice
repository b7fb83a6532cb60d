* Behavioural DCO, N divider and static /8 for the loop's settling run
* The loop bench fits f_at, code_at and kf to the transistor DCO at the corner.

.subckt osc_model VSS f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 div fclk
+ vdd=1.8 f_at=1.2e9 code_at=64 kf=1.7e6 ndiv=24 width=4 u0=0.25 u1=0.25 u2=0.5

* fine word plus the three dither units, in fine LSBs; u0..u2 are the units' measured sizes
bcode code VSS v = (v(f0) + 2*v(f1) + 4*v(f2) + 8*v(f3) + 16*v(f4) + 32*v(f5) + 64*v(f6)
+ + u0*v(d0) + u1*v(d1) + u2*v(d2)) / vdd

* f = f_at + kf (code - code_at), straight over the 131 codes
* d_osc sets a breakpoint at each of its edges, so the edges are exact in time.
aosc code dco osc
.model osc d_osc(cntl_array=[0 130] freq_array=[{f_at - kf*code_at} {f_at + kf*(130 - code_at)}]
+ duty_cycle=0.5 init_phase=0 rise_delay=1e-12 fall_delay=1e-12)

* N divider, high for one prescaler period, and the static /8
adiv dco div_d divn
.model divn d_fdiv(div_factor={ndiv} high_cycles={width} i_count=0 rise_delay=1e-12 fall_delay=1e-12)
acal dco fclk_d div8
.model div8 d_fdiv(div_factor=8 high_cycles=4 i_count=0 rise_delay=1e-12 fall_delay=1e-12)

* the counter's output stage, as edges of 30 ps
aout [div_d fclk_d] [div fclk] edges
.model edges dac_bridge(out_low=0 out_high={vdd} out_undef=0 t_rise=30p t_fall=30p)
.ends
