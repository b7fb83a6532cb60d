* Circuit around the prescaler and the runs of the divider and prescaler benches.
* The including deck sets benchkind (0 divider, 1 prescaler) and includes the
* cells; nworst and nleast come from the N sweep (make divider-sweep).
.include div_worst_n.sp

* divmode 1 is one N of the N sweep (nsweep); stepscale scales every time step
* (0.5 for the halved-step rerun)
.param divmode=0 nsweep=23 stepscale=1

* load and divide ratio (N = 4P + S) while no walk sets the control bits
.param lsel=0 nval=23
.param pv={floor(nval/4)} sv={nval - 4*floor(nval/4)}
.param bp0={pv - 2*floor(pv/2)} bp1={floor(pv/2) - 2*floor(pv/4)} bp2={floor(pv/4)}
.param bs0={sv - 2*floor(sv/2)} bs1={floor(sv/2)}

* clock: up to three constant frequencies fa, fb and fc, switched at ta and tb,
* then from t1 a glide of beta in ln f per input cycle from fc
.param fa=1e9 fb=1e9 fc=1e9 ta=1 tb=1 t1=1 beta=0 trst=4n

* Every run powers up in its first nanosecond, inside the reset, with only the
* bias on at t = 0: the CML latches, the tap buffer and the counter have no
* reliable operating point with a half-rail clock.
Vdd VDD 0 pwl(0 0 1n {vdd})
Vss VSS 0 0
Vpre VDDP 0 pwl(0 0 1n {vdd})
Vbia VDDB 0 {vdd}

* ring tap: 80 ps edges at any frequency, behind the tap node's drive
.func seg(t, a, b) {max(0, min(t, b) - a)}
.func glide(t) {t > t1 ? (beta == 0 ? fc*(t - t1) : -ln(1 - beta*fc*(t - t1))/beta) : 0}
.func phase(t) {fa*seg(t, 0, ta) + fb*seg(t, ta, tb) + fc*seg(t, tb, t1) + glide(t)}
.func flocal(t) {t < ta ? fa : t < tb ? fb : t < t1 ? fc : fc / (1 - beta*fc*(t - t1))}
Bsrc src 0 V = {vdd}/2 * (1 + tanh(2.2 / (2*pi*80e-12) / flocal(time) * sin(2*pi*phase(time))))
Rtap src tap 500
Xtap VDD VSS tap ck ckb tapbuf

* caldiv clock input on ck (estimate)
Ccal ck VSS 5f

Xbias VDDB VSS nbias pbias bias_bm

* bias probe: one tail unit (W=1 L=1) at the tails' drain voltage
Xunit unit nbias VSS VSS sky130_fd_pr__nfet_01v8 L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Vunit unit 0 0.55

* control bits and reset through kit buffers; a walk rewrites the bits' PWLs
Vp0 a_p0 0 pwl(0 {vdd*bp0} 1 {vdd*bp0})
Vp1 a_p1 0 pwl(0 {vdd*bp1} 1 {vdd*bp1})
Vp2 a_p2 0 pwl(0 {vdd*bp2} 1 {vdd*bp2})
Vs0 a_s0 0 pwl(0 {vdd*bs0} 1 {vdd*bs0})
Vs1 a_s1 0 pwl(0 {vdd*bs1} 1 {vdd*bs1})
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

* settings read by the control section; the kit sets MC_MM_SWITCH to 1 in a mismatch sample
Vkind kind 0 {benchkind}
Vmm mismatch 0 {MC_MM_SWITCH}
Vmode mode 0 {divmode}
Vworst worst 0 {nworst}
Vleast least 0 {nleast}
Vsweep sweep 0 {nsweep}
Vscale scale 0 {stepscale}

.control
let prescaler = @vkind[dc]
let sampled = @vmm[dc]
let swept = @vmode[dc]
let nworst = @vworst[dc]
let nleast = @vleast[dc]
let nsweep = @vsweep[dc]
let stepscale = @vscale[dc]
let supply = @vbia[dc]
if prescaler > 0
  set plan = pre_plan.txt
  echo "prescaler runs" > $plan
else
  set plan = div_plan.txt
  echo "divider runs" > $plan
end
echo "reset 4e-9" >> $plan
if swept > 0
  echo "sweep $&nsweep" >> $plan
else
  echo "nominal 23 worst $&nworst least $&nleast" >> $plan
end
if sampled > 0
  echo "sample" >> $plan
end

* The N of a bench run: load select and the prescaler bench's walks run at 23
* and the sweep's worst N, the divider bench's glides also at the N of the
* least band move (each N once). A sweep run uses nsweep alone.
set nlist = ( 23 )
set nback = ( 23 )
if nworst ne 23
  set nlist = ( $nlist $&nworst )
  set nback = ( $&nworst $nback )
end
set nglide = ( $nlist )
if (nleast ne 23) & (nleast ne nworst) & (sampled = 0)
  set nglide = ( $nlist $&nleast )
end
if swept > 0
  set nlist = ( $&nsweep )
  set nback = ( $&nsweep )
  set nglide = ( $&nsweep )
end

* A walk runs the divider from one reset through a list of periods, each with
* its N and input frequency. A short pilot run finds the first div_clk edge
* (the anchor) at least 12 input cycles after the reset, when the counter has
* rejoined its cycle. The main run repeats the pilot exactly up to the anchor,
* and from there every period is predicted: N and the frequency change only
* at period ends. P and S change two input cycles before a div_clk edge, in
* the counter's last state (0010), where mc is 0 whatever S is and the next
* state is still to be decided, so the period before runs its old N and the
* one after the new N, with no period in between. A frequency switch falls on
* the input's high plateau just after the div_clk edge, so a period at a new
* frequency starts with at most two input cycles at the old one.
*
* Each walk takes its frequencies in turn from the fastest, where the start-up
* is shortest, and at each frequency its N forward and then backward in turn.
* select: load select, the logic's rule, one period at each N at 1.45, 1.0 and
* 0.65 GHz. R_hi (load_sel = 0) wins when it passes at every probe, so R_lo
* runs only after R_hi has failed.
* count, divider bench: one period at every N from 16 to 24 at 1.35, 1.0 and
* 0.7 GHz, with the chosen load. In an N sweep run, both loads count two
* periods at nsweep at 0.7, 1.0 and 1.35 GHz.
* count, prescaler bench: two periods at each N at 1.35, 1.0 and 0.7 GHz, with
* the chosen load.
* band, prescaler bench: R_lo inside its band, two periods at each N at 1.7 and
* 1.35 GHz.
set chosen = -1
set ran = 0
foreach job 0 1 2 3 4
  let load = $job - 2 * floor($job / 2)
  let selecting = $job lt 2
  if $job = 4
    let load = 1
  end

  * which walks this run makes; a plain continue is safe in this outer loop
  if (swept > 0) & selecting
    continue
  end
  if ($job = 1) & ($chosen >= 0)
    continue
  end
  if (sampled > 0) & (selecting = 0)
    continue
  end
  if (swept = 0) & (($job = 2) | ($job = 3)) & (load ne $ran)
    continue
  end
  if ($job = 4) & (prescaler = 0)
    continue
  end

  set ns = ( $nlist )
  set nsback = ( $nback )
  set each = ( 1 )
  if selecting
    set kind = select
    set rates = ( 1.45 1.0 0.65 )
  else
    set kind = count
    set rates = ( 1.35 1.0 0.7 )
    if prescaler > 0
      set each = ( 1 2 )
    end
    if (prescaler = 0) & (swept = 0)
      set ns = ( 16 17 18 19 20 21 22 23 24 )
      set nsback = ( 24 23 22 21 20 19 18 17 16 )
    end
    if swept > 0
      set rates = ( 0.7 1.0 1.35 )
      set each = ( 1 2 )
    end
  end
  if $job = 4
    set kind = band
    set rates = ( 1.7 1.35 )
  end
  set wnl = ( )
  set wfl = ( )
  set forward = 1
  foreach g $rates
    if $forward = 1
      set order = ( $ns )
      set forward = 0
    else
      set order = ( $nsback )
      set forward = 1
    end
    foreach n $order
      foreach copy $each
        set wnl = ( $wnl $n )
        set wfl = ( $wfl $g )
      end
    end
  end
  compose wn values $wnl
  compose wf values $wfl
  let periods = length(wn)
  let n1 = wn[0]
  let f1 = wf[0] * 1e9

  * Steps under 30 ps in every run that judges a latch: R_lo's lower edge moved
  * with the step at 67 ps. 20 a cycle at the run's fastest input, 29 ps at most.
  let tprint = 1 / (20e9 * vecmax(wf))
  if tprint > 29e-12
    let tprint = 29e-12
  end
  let tprint = tprint * stepscale
  let tmax = 0.99 * tprint

  * pilot: the first period's N and frequency, up to the anchor
  let tfrom = 4e-9 + 12 / f1
  let tpilot = tfrom + (n1 + 6) / f1
  alterparam lsel = $&load
  alterparam nval = $&n1
  alterparam fa = $&f1
  alterparam ta = 1
  alterparam tb = 1
  alterparam t1 = 1
  alterparam beta = 0
  reset
  tran $&tprint $&tpilot 0 $&tmax
  let vth = vecmax(v(VDD)) / 2
  let above = v(div_clk) gt vth
  let size = length(above)
  let rise = (above[1, size - 1] - above[0, size - 2]) gt 0.5
  let later = time[1, size - 1] gt tfrom
  let first = vecmin(time[1, size - 1] + 1 - rise * later)
  set anchor = $&first
  destroy all
  let anchor = $anchor
  set allpass = 0
  if anchor >= 1
    echo "walk $kind $&load none" >> $plan
  else

    * schedule: bit PWLs, frequency switch times and the stop time
    let p = floor(n1 / 4)
    let s = n1 - 4 * p
    let b0 = p - 2 * floor(p / 2)
    let b1 = floor(p / 2) - 2 * floor(p / 4)
    let b2 = floor(p / 4)
    let b3 = s - 2 * floor(s / 2)
    let b4 = floor(s / 2)
    let level0 = supply * b0
    let level1 = supply * b1
    let level2 = supply * b2
    let level3 = supply * b3
    let level4 = supply * b4
    set pw0 = ( 0 $&level0 )
    set pw1 = ( 0 $&level1 )
    set pw2 = ( 0 $&level2 )
    set pw3 = ( 0 $&level3 )
    set pw4 = ( 0 $&level4 )
    let switch = vector(2) * 0 + 1
    let freq = vector(3) * 0 + f1
    let switches = 0
    let segtime = 0
    let segphase = 0
    let segfreq = f1
    let edge = f1 * anchor
    echo "walk $kind $&load $&anchor" >> $plan
    let k = 0
    while k < periods
      let ncur = wn[$&k]
      let gcur = wf[$&k]
      echo "expect $kind $&load $&ncur $&gcur" >> $plan
      if k > 0
        let nlast = wn[$&k - 1]
        let glast = wf[$&k - 1]
        if ncur ne nlast
          let tchange = segtime + (edge - 2 - segphase) / segfreq
          let tdone = tchange + 50e-12
          let p = floor(ncur / 4)
          let s = ncur - 4 * p
          let b0 = p - 2 * floor(p / 2)
          let b1 = floor(p / 2) - 2 * floor(p / 4)
          let b2 = floor(p / 4)
          let b3 = s - 2 * floor(s / 2)
          let b4 = floor(s / 2)
          let new0 = supply * b0
          let new1 = supply * b1
          let new2 = supply * b2
          let new3 = supply * b3
          let new4 = supply * b4
          if new0 ne level0
            set pw0 = ( $pw0 $&tchange $&level0 $&tdone $&new0 )
            let level0 = new0
          end
          if new1 ne level1
            set pw1 = ( $pw1 $&tchange $&level1 $&tdone $&new1 )
            let level1 = new1
          end
          if new2 ne level2
            set pw2 = ( $pw2 $&tchange $&level2 $&tdone $&new2 )
            let level2 = new2
          end
          if new3 ne level3
            set pw3 = ( $pw3 $&tchange $&level3 $&tdone $&new3 )
            let level3 = new3
          end
          if new4 ne level4
            set pw4 = ( $pw4 $&tchange $&level4 $&tdone $&new4 )
            let level4 = new4
          end
        end
        if gcur ne glast
          let plateau = floor(edge) + 1.25
          let segtime = segtime + (plateau - segphase) / segfreq
          let segphase = plateau
          let segfreq = gcur * 1e9
          let switch[$&switches] = segtime
          let switches = switches + 1
          let freq[$&switches] = segfreq
        end
      end
      let edge = edge + ncur
      let k = k + 1
    end
    let tstop = segtime + (edge + 2 - segphase) / segfreq

    * main run
    let fa = freq[0]
    let fb = freq[1]
    let fc = freq[2]
    let ta = switch[0]
    let tb = switch[1]
    alterparam fa = $&fa
    alterparam fb = $&fb
    alterparam fc = $&fc
    alterparam ta = $&ta
    alterparam tb = $&tb

    * reset reloads the circuit and drops an alter, so the PWLs come after it
    reset
    alter @vp0[pwl] = [ $pw0 ]
    alter @vp1[pwl] = [ $pw1 ]
    alter @vp2[pwl] = [ $pw2 ]
    alter @vs0[pwl] = [ $pw3 ]
    alter @vs1[pwl] = [ $pw4 ]
    tran $&tprint $&tstop 0 $&tmax
    wrdata walk_{$kind}_{$&load}.txt v(tap) v(pclk) v(div_clk) v(mc)

    * In-deck verdict, used only to pick the load for the runs below: as many
    * div_clk edges after the anchor as the walk has periods, the last one within
    * 0.8 of an input cycle of where it is due (the delay in cycles grows with
    * the frequency).
    if selecting
      if prescaler = 0
        wrdata supply_{$&load}.txt v(VDD) i(Vpre) i(Vunit)
        echo "supply $&load" >> $plan
      end
      let vth = vecmax(v(VDD)) / 2
      let above = v(div_clk) gt vth
      let size = length(above)
      let rise = (above[1, size - 1] - above[0, size - 2]) gt 0.5
      let after = time[1, size - 1] gt (anchor + 0.5 / f1)
      let edges = mean(rise * after) * (size - 1)
      let last = vecmax(time[1, size - 1] * rise)
      let due = segtime + (edge - segphase) / segfreq
      if (abs(edges - periods) < 0.5) & (abs(last - due) * segfreq < 0.8)
        set allpass = 1
      end
    end
    destroy all
  end

  if selecting & ($allpass = 1)
    set chosen = $&load
    set ran = $&load
  end
end
if swept = 0
  echo "load $chosen" >> $plan
end

* Band edges (divider bench), both loads at each N of the run: from inside
* the band, held past the first div_clk edge, then down at 10 % of frequency a
* prescaler period, as the model bench glides. R_hi starts at 1.45 GHz and R_lo
* at 1.7 GHz, where it starts right at every corner. The start bounds the upper
* edge from below. R_lo's bottom lies under every lower edge of R_lo that the
* N sweep found (0.42 GHz at least), and R_hi's low enough that R_lo's lowest
* edge over R_hi's bound, a lower bound of the move, still shows it. A mismatch
* sample glides with the chosen load alone, down to 0.55 GHz: the last period
* that a glide judges lies 10 to 16 % above its bottom, and a bottom of 0.65 GHz
* printed bounds over the row's 0.7 GHz. An N sweep run glides at nsweep down to
* 0.3 GHz and, in a second run, up to 4 GHz.
let glide = 0.02
foreach load 0 1
  if $load = 0
    set startghz = 1.45
    set bottomghz = 0.28
  else
    set startghz = 1.7
    set bottomghz = 0.35
  end
  if sampled > 0
    set bottomghz = 0.55
  end
  if swept > 0
    set bottomghz = 0.3
  end
  let fstart = $startghz * 1e9

  * ngspice's continue, inside a loop within a loop, ends the outer pass too,
  * so the choices below are plain ifs
  let glides = (prescaler = 0) & ((sampled = 0) | ($load = $ran))
  foreach nrun $nglide
    if glides
      foreach way -1 1
        if (swept > 0) | ($way < 0)
          if $way > 0
            set name = up
            set endghz = 4.0
          else
            set name = down
            set endghz = $bottomghz
          end
          let fend = $endghz * 1e9
          let beta = $way * glide
          let hold = 4e-9 + ($nrun + 20) / fstart
          let tstop = hold + (1 / fstart - 1 / fend) / beta
          let tprint = 1 / (20 * fstart)
          if fend > fstart
            let tprint = 1 / (20 * fend)
          end
          if tprint > 29e-12
            let tprint = 29e-12
          end
          let tprint = tprint * stepscale

          * A largest step equal to the print step aborted every upward glide on
          * its last point (timestep too small), so it is kept 1 % shorter.
          let tmax = 0.99 * tprint
          alterparam lsel = $load
          alterparam nval = $nrun
          alterparam fc = $&fstart
          alterparam ta = 0
          alterparam tb = 0
          alterparam t1 = $&hold
          alterparam beta = $&beta
          reset
          tran $&tprint $&tstop 0 $&tmax
          wrdata glide_{$load}_{$name}_{$nrun}.txt v(tap) v(pclk) v(div_clk) v(mc)
          echo "glide $load $name $nrun $startghz $endghz" >> $plan
          if ($nrun = 23) & ($way < 0) & (sampled = 0) & (swept = 0)
            let holdfrom = hold / 2
            wrdata hold_{$load}.txt v(VDD) i(Vpre)
            echo "hold $load $&holdfrom $&hold" >> $plan
          end
          destroy all
        end
      end
    end
  end
end
.endc
