Divider bench: tap buffer, 4/5 prescaler and P/S counters, load select, both loads' band edges and counts
.include ../spice/prescaler.spice
.include ../spice/pscount.spice

* load and divide ratio (N = 4 pv + sv) for load select and the glides
.param lsel=0 pv=5 sv=3
.param bp0={pv - 2*floor(pv/2)} bp1={floor(pv/2) - 2*floor(pv/4)} bp2={floor(pv/4)}
.param bs0={sv - 2*floor(sv/2)} bs1={floor(sv/2)}

* clock: f0 until t1, then a glide of beta in ln f per input cycle
.param f0=1e9 t1=0 beta=0 trst=4n
.param per={1/f0}

* stepping = 1 walks N from 16 to 24 in one run, a reset at the start of each step
.param stepping=0 hi={vdd*stepping} lo={vdd*(1 - stepping)}

* Every run powers up in its first nanosecond, inside the reset, with only the
* bias on at t = 0: the CML latches, the tap buffer and the counter have no
* reliable operating point with a half-rail clock.
Vdd VDD 0 pwl(0 0 1n {vdd})
Vss VSS 0 0
Vpre VDDP 0 pwl(0 0 1n {vdd})
Vbia VDDB 0 {vdd}

* ring tap: 80 ps edges at any frequency, behind the tap node's drive
.func flocal(t) {t < t1 ? f0 : f0 / (1 - beta*f0*(t - t1))}
.func phase(t) {t < t1 ? f0*t : f0*t1 + (beta == 0 ? f0*(t - t1) : -ln(1 - beta*f0*(t - t1))/beta)}
Bsrc src 0 V = {vdd}/2 * (1 + tanh(2.2 / (2*pi*80e-12) / flocal(time) * sin(2*pi*phase(time))))
Rtap src tap 500
Xtap VDD VSS tap ck ckb tapbuf

* caldiv clock input on ck (estimate)
Ccal ck VSS 5f

Xbias VDDB VSS nbias pbias bias_bm

* bias probe: one tail unit (W=1 L=1) at the tails' drain voltage
Xunit unit nbias VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Vunit unit 0 0.55

* control bits through kit buffers. The steps start at input cycles
* 0 58 119 183 250 320 393 469 548 (N = 16..24) and the run ends at 630.
Vp0 a_p0 w_p0 {vdd*bp0*(1 - stepping)}
Vp0n w_p0 0 pwl(0 0 {250*per} 0 {250*per+50p} {hi} {548*per} {hi} {548*per+50p} 0)
Vp1 a_p1 w_p1 {vdd*bp1*(1 - stepping)}
Vp1n w_p1 0 pwl(0 0 {548*per} 0 {548*per+50p} {hi})
Vp2 a_p2 w_p2 {vdd*bp2*(1 - stepping)}
Vp2n w_p2 0 {hi}
Vs0 a_s0 w_s0 {vdd*bs0*(1 - stepping)}
Vs0n w_s0 0 pwl(0 0 {58*per} 0 {58*per+50p} {hi} {119*per} {hi} {119*per+50p} 0
+ {183*per} 0 {183*per+50p} {hi} {250*per} {hi} {250*per+50p} 0 {320*per} 0 {320*per+50p} {hi}
+ {393*per} {hi} {393*per+50p} 0 {469*per} 0 {469*per+50p} {hi} {548*per} {hi} {548*per+50p} 0)
Vs1 a_s1 w_s1 {vdd*bs1*(1 - stepping)}
Vs1n w_s1 0 pwl(0 0 {119*per} 0 {119*per+50p} {hi} {250*per} {hi} {250*per+50p} 0
+ {393*per} 0 {393*per+50p} {hi} {548*per} {hi} {548*per+50p} 0)
Vls a_ls 0 {vdd*lsel}
Vrst a_rst w_rst pwl(0 {lo} {trst} {lo} {trst+50p} 0)
Vrstn w_rst 0 pwl(0 {hi} {3*per} {hi} {3*per+50p} 0
+ {58*per} 0 {58*per+50p} {hi} {61*per} {hi} {61*per+50p} 0 {119*per} 0 {119*per+50p} {hi} {122*per} {hi} {122*per+50p} 0
+ {183*per} 0 {183*per+50p} {hi} {186*per} {hi} {186*per+50p} 0 {250*per} 0 {250*per+50p} {hi} {253*per} {hi} {253*per+50p} 0
+ {320*per} 0 {320*per+50p} {hi} {323*per} {hi} {323*per+50p} 0 {393*per} 0 {393*per+50p} {hi} {396*per} {hi} {396*per+50p} 0
+ {469*per} 0 {469*per+50p} {hi} {472*per} {hi} {472*per+50p} 0 {548*per} 0 {548*per+50p} {hi} {551*per} {hi} {551*per+50p} 0)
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

* the kit sets MC_MM_SWITCH to 1 in a mismatch sample
Vmm mismatch 0 {MC_MM_SWITCH}

.control
* 20 steps an input cycle: edge times agree with 50 steps to 1 ps at 1.35 GHz.
* The downward glides keep the steps of their start all the way down, because
* the R_lo latches hold a decaying value near their lower edge: 100 ps steps moved
* it from 0.62 to 0.93 GHz.
let steps = 20
let glide = 0.02
echo "divider runs" > div_plan.txt
echo "reset 4e-9" >> div_plan.txt

* A mismatch sample is judged only on the lower band edge of the selected load,
* so it runs load select and that load's downward glide alone, down to 0.35 GHz.
let sampled = @vmm[dc]
if sampled > 0
  echo "sample" >> div_plan.txt
end

* load select, exactly the logic's rule: N = 23 at 0.65, 1.0 and 1.45 GHz for each
* load; R_hi (load_sel = 0) wins when it passes all three, so R_lo runs only after
* R_hi has failed.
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
        wrdata supply_{$load}.txt v(VDD) i(Vpre) i(Vunit)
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

* the glides of a sample and the counts use the chosen load, R_hi when none passes
if $chosen < 0
  set ran = 0
else
  set ran = $chosen
end

* band edges of each load at N = 23: from inside its band, held past the first
* div_clk edge, down to 0.2 GHz and up to 2.5 GHz, 10 % of frequency a prescaler
* period, as the model bench glides. R_hi starts at 1.0 GHz and R_lo at 1.7 GHz:
* R_lo's lower edge lies near or above 1.0 GHz at tt and ff. mc is kept to judge
* each prescaler period against it; the supply of the upward glide gives each
* load's power over the hold, at its start frequency.
let hold = 34e-9
alterparam t1 = $&hold
foreach load 0 1
  if (sampled > 0) & ($load ne $ran)
    continue
  end
  alterparam lsel = $load
  if $load = 0
    set startghz = 1.0
  else
    set startghz = 1.7
  end
  let fstart = $startghz * 1e9
  alterparam f0 = $&fstart
  foreach way -1 1
    if (sampled > 0) & ($way > 0)
      continue
    end
    let beta = $way * glide
    if $way > 0
      set name = up
      set fendghz = 2.5
      let tstep = 1 / (2.5e9 * steps)
    else
      set name = down
      set fendghz = 0.2
      let tstep = 1 / (fstart * steps)
    end

    * a sample's glide stops at half the row's 0.7 GHz: the lowest 0.15 GHz
    * would cost more than half of it
    if (sampled > 0) & ($way < 0)
      set fendghz = 0.35
    end
    let fend = $fendghz * 1e9
    alterparam beta = $&beta
    let tstop = hold + (1 / fstart - 1 / fend) / beta

    * A largest step equal to the print step aborted every upward glide on its
    * last point (timestep too small), so it is kept 1 % shorter.
    let tmax = 0.99 * tstep
    reset
    tran $&tstep $&tstop 0 $&tmax
    wrdata glide_{$load}_{$name}.txt v(tap) v(pclk) v(div_clk) v(mc)
    echo "glide $load $name 23 $startghz $fendghz" >> div_plan.txt
    if $way > 0
      wrdata hold_{$load}.txt v(VDD) i(Vpre)
      echo "hold $load 1e-8 3e-8" >> div_plan.txt
    end
    destroy all
  end
end
alterparam beta = 0
alterparam t1 = 0

* every N from 16 to 24 in one run a frequency: reset, a first output period
* (start-up, not judged) and at least one whole output period in each step
alterparam lsel = $ran
alterparam stepping = 1
foreach fghz 0.7 1.0 1.35
  if sampled > 0
    break
  end
  let f = $fghz * 1e9
  let period = 1 / f
  let tstep = period / steps
  let tstop = 630 * period
  alterparam f0 = $&f
  reset
  tran $&tstep $&tstop 0 $&tstep
  wrdata count_{$fghz}.txt v(tap) v(pclk) v(div_clk)
  echo "count $fghz 16 0 58" >> div_plan.txt
  echo "count $fghz 17 58 119" >> div_plan.txt
  echo "count $fghz 18 119 183" >> div_plan.txt
  echo "count $fghz 19 183 250" >> div_plan.txt
  echo "count $fghz 20 250 320" >> div_plan.txt
  echo "count $fghz 21 320 393" >> div_plan.txt
  echo "count $fghz 22 393 469" >> div_plan.txt
  echo "count $fghz 23 469 548" >> div_plan.txt
  echo "count $fghz 24 548 630" >> div_plan.txt
  destroy all
end
.endc

.end
