Divider bench: tap buffer, 4/5 prescaler and P/S counters, load select, counts and band edges
.include ../spice/prescaler.spice
.include ../spice/pscount.spice

* load and divide ratio (N = 4 pv + sv)
.param lsel=0 pv=5 sv=3
.param bp0={pv - 2*floor(pv/2)} bp1={floor(pv/2) - 2*floor(pv/4)} bp2={floor(pv/4)}
.param bs0={sv - 2*floor(sv/2)} bs1={floor(sv/2)}

* clock: f0 until t1, then a glide of beta in ln f per input cycle
.param f0=1e9 t1=0 beta=0 trst=4n

Vdd VDD 0 {vdd}
Vss VSS 0 0
Vpre VDDP 0 {vdd}
Vbia VDDB 0 {vdd}

* ring tap: 80 ps edges at any frequency, behind the tap node's drive
Bsrc src 0 V = {vdd}/2 * (1 + tanh(2.2 / (2*pi*80e-12) / flocal(time) * sin(2*pi*phase(time))))
.func flocal(t) {t < t1 ? f0 : f0 / (1 - beta*f0*(t - t1))}
.func phase(t) {t < t1 ? f0*t : f0*t1 + (beta == 0 ? f0*(t - t1) : -ln(1 - beta*f0*(t - t1))/beta)}
Rtap src tap 500
Xtap VDD VSS tap ck ckb tapbuf

* caldiv clock input on ck (estimate)
Ccal ck VSS 5f

Xbias VDDB VSS nbias pbias bias_bm

* control bits through kit buffers
Vp0 a_p0 0 {vdd*bp0}
Vp1 a_p1 0 {vdd*bp1}
Vp2 a_p2 0 {vdd*bp2}
Vs0 a_s0 0 {vdd*bs0}
Vs1 a_s1 0 {vdd*bs1}
Vls a_ls 0 {vdd*lsel}
Vrst a_rst 0 pwl(0 {vdd} {trst} {vdd} {trst + 50p} 0)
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
* 20 steps an input cycle: edge times agree with 50 steps to 1 ps at 1.35 GHz
let steps = 20
let glide = 0.004
echo "divider runs" > div_plan.txt
echo "reset 4e-9" >> div_plan.txt

* load select, exactly the logic's rule: N = 23 at 0.65, 1.0 and 1.45 GHz for each
* load; R_hi (load_sel = 0) wins when it passes all three, so R_lo runs only after
* R_hi has failed.
alterparam pv = 5
alterparam sv = 3
alterparam beta = 0
alterparam t1 = 0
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
      echo "select $load $fghz 23" >> div_plan.txt
      if $fghz = 1.0
        wrdata supply_{$load}.txt v(VDD) i(Vpre) i(Vbia)
        echo "supply $load" >> div_plan.txt
      end

      * in-deck verdict, used only to pick the load for the runs below: the
      * last two divider periods repeat and hold one rising edge each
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
echo "load $chosen" >> div_plan.txt

* every later run uses the chosen load, R_hi when none passes
if $chosen < 0
  alterparam lsel = 0
else
  alterparam lsel = $chosen
end

* every N from 16 to 24: reset, a first output edge, one whole output period
foreach fghz 0.7 1.0 1.35
  let f = $fghz * 1e9
  let period = 1 / f
  let tstep = period / steps
  alterparam f0 = $&f
  foreach p 4 5 6
    foreach s 0 1 2 3
      let n = 4 * $p + $s
      if $p = 6 and $s > 0
        destroy all
      else
        alterparam pv = $p
        alterparam sv = $s
        let tstop = 4e-9 + (2 * n + 6) * period
        reset
        tran $&tstep $&tstop 0 $&tstep
        wrdata count_{$fghz}_{$&n}.txt v(tap) v(pclk) v(div_clk)
        echo "count $fghz $&n" >> div_plan.txt
        destroy all
      end
    end
  end
end

* band edges at N = 23: from 1.0 GHz after reset, glide up to 2.2 GHz and down
* to 0.45 GHz, 2 % of frequency a prescaler period
alterparam pv = 5
alterparam sv = 3
alterparam f0 = 1e9
let hold = 4e-9 + 30e-9
alterparam t1 = $&hold
foreach way 1 -1
  let beta = $way * glide
  if $way > 0
    set name = up
    let fend = 2.2e9
    let tstep = 1 / (fend * steps)
  else
    set name = down
    let fend = 0.45e9
    let tstep = 1e-9 / steps
  end
  alterparam beta = $&beta
  let tstop = hold + (1 - 1e9 / fend) / (beta * 1e9)
  reset
  tran $&tstep $&tstop 0 $&tstep
  wrdata glide_{$name}.txt v(tap) v(pclk) v(div_clk)
  echo "glide $name 23" >> div_plan.txt
  destroy all
end
.endc

.end
