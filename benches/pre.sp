Prescaler bench: the prescaler alone behind the tap buffer, loaded by the P/S counter, load select and its /4 and /5 periods
.include ../build/netlist/subckt/tapbuf.spice
.include ../build/netlist/subckt/bias_bm.spice
.include ../build/netlist/subckt/tspc_dff.spice
.include ../build/netlist/subckt/cnt_gate.spice
.include ../spice/pscount.spice

* N = 23 (P = 5, S = 3): each output period holds three /5 and two /4 periods of pclk
.param lsel=0 f0=1e9 trst=4n
.param per={1/f0}

* power-up inside the reset, with only the bias on at t = 0, as in the divider bench
Vdd VDD 0 pwl(0 0 1n {vdd})
Vss VSS 0 0
Vpre VDDP 0 pwl(0 0 1n {vdd})
Vbia VDDB 0 {vdd}

* ring tap: 80 ps edges behind the tap node's drive
Bsrc src 0 V = {vdd}/2 * (1 + tanh(2.2 / (2*pi*80e-12) / f0 * sin(2*pi*f0*time)))
Rtap src tap 500
Xtap VDD VSS tap ck ckb tapbuf

* caldiv clock input on ck (estimate)
Ccal ck VSS 5f

Xbias VDDB VSS nbias pbias bias_bm

* P = 5 (p2 p1 p0 = 101), S = 3 (s1 s0 = 11), load and reset through kit buffers
Vp0 a_p0 0 {vdd}
Vp1 a_p1 0 0
Vp2 a_p2 0 {vdd}
Vs0 a_s0 0 {vdd}
Vs1 a_s1 0 {vdd}
Vls a_ls 0 {vdd*lsel}
Vrst a_rst 0 pwl(0 {vdd} {trst} {vdd} {trst+50p} 0)
Xbp0 a_p0 VSS VSS VDD VDD p0 sky130_fd_sc_hd__buf_2
Xbp1 a_p1 VSS VSS VDD VDD p1 sky130_fd_sc_hd__buf_2
Xbp2 a_p2 VSS VSS VDD VDD p2 sky130_fd_sc_hd__buf_2
Xbs0 a_s0 VSS VSS VDD VDD s0 sky130_fd_sc_hd__buf_2
Xbs1 a_s1 VSS VSS VDD VDD s1 sky130_fd_sc_hd__buf_2
Xbls a_ls VSS VSS VDD VDD load_sel sky130_fd_sc_hd__buf_2
Xbrs a_rst VSS VSS VDD VDD rst sky130_fd_sc_hd__buf_2

Xpre VDDP VSS ck ckb mc load_sel nbias pclk prescaler
Xcnt VDD VSS pclk p0 p1 p2 s0 s1 rst mc div_clk pscount

* TDC start input (estimate)
Cdiv div_clk VSS 10f

.control
* 20 steps an input cycle, as in the divider bench
let steps = 20
echo "prescaler runs" > pre_plan.txt
echo "reset 4e-9" >> pre_plan.txt

* load select, the logic's rule: N = 23 at 0.65, 1.0 and 1.45 GHz for each load,
* R_hi (load_sel = 0) when it passes all three, so R_lo runs only after R_hi fails
set chosen = -1
foreach load 0 1
  if $chosen < 0
    alterparam lsel = $load
    set allpass = 1
    foreach fghz 0.65 1.0 1.45
      let f = $fghz * 1e9
      let period = 1 / f
      let tstep = period / steps
      let tstop = 4e-9 + 98 * period
      alterparam f0 = $&f
      reset
      tran $&tstep $&tstop 0 $&tstep
      wrdata select_{$load}_{$fghz}.txt v(tap) v(pclk) v(div_clk)
      echo "select $load $fghz 23" >> pre_plan.txt

      * in-deck verdict, used only to pick the load for the counts: the last
      * two divider periods repeat and hold one rising edge each
      linearize v(div_clk) v(VDD)
      let vth = mean(v(VDD)) / 2
      let out = v(div_clk)
      let size = length(out)
      let span = 23 * steps
      let first = out[size - 2*span - 1, size - span - 1]
      let second = out[size - span - 1, size - 1]
      let high = out[size - 2*span - 1, size - 1] gt vth
      let count = length(high)
      let rises = mean((high[1, count - 1] - high[0, count - 2]) gt 0.5) * (count - 1)
      let pass = (vecmax(abs(first - second)) lt vth) * (rises eq 2)
      if pass = 0
        set allpass = 0
      end
      destroy all
    end
    if $allpass = 1
      set chosen = $load
    end
  end
end
echo "load $chosen" >> pre_plan.txt

* R_hi when no load passes, so that the rows still print
if $chosen < 0
  set ran = 0
else
  set ran = $chosen
end
alterparam lsel = $ran

* every pclk period of eight output periods at N = 23: 24 of 5 input cycles
* and 16 of 4, each judged against mc at its starting edge
foreach fghz 0.7 1.0 1.35
  let f = $fghz * 1e9
  let period = 1 / f
  let tstep = period / steps
  let tstop = 4e-9 + 200 * period
  alterparam f0 = $&f
  reset
  tran $&tstep $&tstop 0 $&tstep
  wrdata count_{$fghz}.txt v(tap) v(pclk) v(div_clk) v(mc)
  echo "count $fghz" >> pre_plan.txt
  destroy all
end
.endc

.end
