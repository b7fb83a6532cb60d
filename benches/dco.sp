DCO bench: every coarse band at fine 0 and 127, with its tap and output buffers
.include ../spice/dco.spice
.include ../spice/caldiv.spice
.include ../spice/prescaler.spice

* bit levels before the first code is altered in
.param sbt0=0 sbt1=0 sbt2=0 sbt3=0 sbt4=0 sbt5=0 sbt6=0 sbm0=0 sbm1=0
.param sf0=1 sf1=1 sf2=1 sf3=1 sf4=1 sf5=1 sf6=1

* separate supplies so the DCO's own power can be read
Vdco VDD 0 {vdd}
Vbuf VDDB 0 {vdd}
Vout VDDO 0 {vdd}
Vpre VDDP 0 {vdd}
Vlog VDDL 0 {vdd}
Vss VSS 0 0
Vhalf half 0 {vdd/2}

* logic levels through kit buffers, as in the loop
Ven l_en VSS pulse(0 {vdd} 200p 80p 80p 1 2)
xen l_en VSS VSS VDDL VDDL en sky130_fd_sc_hd__buf_2
Vbt0 l_bt0 VSS {sbt0*vdd}
Vbt1 l_bt1 VSS {sbt1*vdd}
Vbt2 l_bt2 VSS {sbt2*vdd}
Vbt3 l_bt3 VSS {sbt3*vdd}
Vbt4 l_bt4 VSS {sbt4*vdd}
Vbt5 l_bt5 VSS {sbt5*vdd}
Vbt6 l_bt6 VSS {sbt6*vdd}
Vbm0 l_bm0 VSS {sbm0*vdd}
Vbm1 l_bm1 VSS {sbm1*vdd}
xbt0 l_bt0 VSS VSS VDDL VDDL bt0 sky130_fd_sc_hd__buf_2
xbt1 l_bt1 VSS VSS VDDL VDDL bt1 sky130_fd_sc_hd__buf_2
xbt2 l_bt2 VSS VSS VDDL VDDL bt2 sky130_fd_sc_hd__buf_2
xbt3 l_bt3 VSS VSS VDDL VDDL bt3 sky130_fd_sc_hd__buf_2
xbt4 l_bt4 VSS VSS VDDL VDDL bt4 sky130_fd_sc_hd__buf_2
xbt5 l_bt5 VSS VSS VDDL VDDL bt5 sky130_fd_sc_hd__buf_2
xbt6 l_bt6 VSS VSS VDDL VDDL bt6 sky130_fd_sc_hd__buf_2
xbm0 l_bm0 VSS VSS VDDL VDDL bm0 sky130_fd_sc_hd__buf_2
xbm1 l_bm1 VSS VSS VDDL VDDL bm1 sky130_fd_sc_hd__buf_2
Vf0 l_f0 VSS {sf0*vdd}
Vf1 l_f1 VSS {sf1*vdd}
Vf2 l_f2 VSS {sf2*vdd}
Vf3 l_f3 VSS {sf3*vdd}
Vf4 l_f4 VSS {sf4*vdd}
Vf5 l_f5 VSS {sf5*vdd}
Vf6 l_f6 VSS {sf6*vdd}
xf0 l_f0 VSS VSS VDDL VDDL f0 sky130_fd_sc_hd__buf_2
xf1 l_f1 VSS VSS VDDL VDDL f1 sky130_fd_sc_hd__buf_2
xf2 l_f2 VSS VSS VDDL VDDL f2 sky130_fd_sc_hd__buf_2
xf3 l_f3 VSS VSS VDDL VDDL f3 sky130_fd_sc_hd__buf_2
xf4 l_f4 VSS VSS VDDL VDDL f4 sky130_fd_sc_hd__buf_2
xf5 l_f5 VSS VSS VDDL VDDL f5 sky130_fd_sc_hd__buf_2
xf6 l_f6 VSS VSS VDDL VDDL f6 sky130_fd_sc_hd__buf_2
xd0 VSS VSS VSS VDDL VDDL d0 sky130_fd_sc_hd__buf_2
xd1 VSS VSS VSS VDDL VDDL d1 sky130_fd_sc_hd__buf_2
xd2 VSS VSS VSS VDDL VDDL d2 sky130_fd_sc_hd__buf_2
xmc VSS VSS VSS VDDL VDDL mc sky130_fd_sc_hd__buf_2
xls VSS VSS VSS VDDL VDDL load_sel sky130_fd_sc_hd__buf_2

xdco VDD VSS en bt0 bt1 bt2 bt3 bt4 bt5 bt6 bm0 bm1 f0 f1 f2 f3 f4 f5 f6 d0 d1 d2 ring0 ring1 ring2 dco

* tap buffer into the static /8 and the prescaler (divide by 4, high-value load)
xtap VDDB VSS ring0 ck ckb tapbuf
xcal VDDB VSS ck fclk caldiv
xbias VDDP VSS nbias pbias bias_bm
xpre VDDP VSS ck ckb mc load_sel nbias pclk prescaler

* fclk route to the logic's clock root, pclk into the P/S counters (estimates)
Cfclk fclk VSS 10f
Cpclk pclk VSS 5f

* output buffer into the serializer's clock load
xout VDDO VSS ring1 clk_out outbuf
Cser clk_out VSS 200f

* KLU reads the band table of Sparse to 0.05 % (0.01 % at tt, -40 C) with about
* a sixth less CPU
.option klu

.control
echo "# band f_fine0_hz f_fine127_hz" > bands.txt

* The ring runs on while the codes step, through the kit buffers: fine 127 in
* bands 31 down to 0, then fine 0 in the same order. A code is timed over one
* period, the third after the change, because the period that holds the change
* is mixed and the next has not quite settled. Where a binary part comes in for
* thermometer units (bands 23, 15 and 7) the ring overshoots and the third
* period is still slow, so those codes are timed three periods later. The
* codes are altered in while the run is paused. Each slot pauses just past the
* last rise it times, placed from the rise before the change and a guess (the
* band above, 8 % longer), so the next change lands early in a period and no
* period is simulated that is not needed. A run keeps its time step at 1/50 of
* its first period, so a code 45 % slower starts a new run from the stopped
* ring. A new run pauses after about four periods, counts its rises and goes
* on to just past the fifth, which ends the period it times.
*
* The first pause of a run may print a convergence message left over from a
* rejected time step; the run goes on. Vectors are declared before the first
* run, so that they outlive each run's plot.
let vsup = @vlog[dc]
let level = 0
let units = 0
let m1 = 0
let m0 = 0
let therm = 0
let estimate = 0
let guess = 0
let base = 0
let tstep = 0
let tchange = 0
let tnext = 0
let skip = 0
let last = 0
let swapped = 0
let ta = 0
let tb = 0
let tprior = 0
let tsecond = 0
let tthird = 0
let count = 0
let period = 0
let band = 0
let fresh = 1
let f0 = vector(32)
let f127 = vector(32)
let flow = 0
let fhigh = 0
let dist = 0
let bestdist = 1e12
let bestband = -1

* 0.45 ns is faster than band 31 at any corner, 0.9 ns slower
let estimate = 0.45n
let guess = 0.9n
foreach code 127 0
  let level = ($code gt 0) * vsup
  alter vf0 dc = $&level
  alter vf1 dc = $&level
  alter vf2 dc = $&level
  alter vf3 dc = $&level
  alter vf4 dc = $&level
  alter vf5 dc = $&level
  alter vf6 dc = $&level
  let band = 31
  let fresh = 1
  while band >= 0
    let units = 31 - band
    let m1 = floor(units / 16)
    let m0 = floor((units - 16 * m1) / 8)
    let therm = units - 16 * m1 - 8 * m0
    let level = m1 * vsup
    alter vbm1 dc = $&level
    let level = m0 * vsup
    alter vbm0 dc = $&level
    let level = (therm gt 0) * vsup
    alter vbt0 dc = $&level
    let level = (therm gt 1) * vsup
    alter vbt1 dc = $&level
    let level = (therm gt 2) * vsup
    alter vbt2 dc = $&level
    let level = (therm gt 3) * vsup
    alter vbt3 dc = $&level
    let level = (therm gt 4) * vsup
    alter vbt4 dc = $&level
    let level = (therm gt 5) * vsup
    alter vbt5 dc = $&level
    let level = (therm gt 6) * vsup
    alter vbt6 dc = $&level

    let swapped = (therm eq 0) & (units gt 0)
    if (fresh gt 0) | (estimate gt 1.45 * base)
      let base = estimate
      let tstep = base / 50
      let tchange = 0
      let skip = 4
      let last = 5
      let tnext = 0.4n + 4 * guess
      delete all
      save v(ring1) v(half) v(VDD) v(VDDO) i(vdco) i(vout)
      stop when time > $&tnext
      tran $&tstep 10u 0 $&tstep
      let fresh = 0
      meas tran tsecond when v(ring1)=v(half) rise=2
      meas tran tthird when v(ring1)=v(half) rise=3
      meas tran tprior when v(ring1)=v(half) rise=last
      let count = 3 + floor((tprior - tthird) / (tthird - tsecond) + 0.5)
      if count lt last
        let tnext = tprior + (last - count + 0.05) * guess
        delete all
        stop when time > $&tnext
        resume
      end
    else
      let tchange = time[length(time) - 1]
      let skip = 2 + 3 * swapped
      let last = skip + 1
      meas tran tprior when v(ring1)=v(half) rise=last
      let tnext = tprior + (last + 0.05) * guess
      delete all
      stop when time > $&tnext
      resume
    end
    meas tran ta when v(ring1)=v(half) rise=$&skip td=$&tchange
    meas tran tb when v(ring1)=v(half) rise=$&last td=$&tchange
    let period = tb - ta
    if $code gt 0
      let f127[band] = 1 / period
    else
      let f0[band] = 1 / period
    end
    let estimate = period
    let guess = 1.08 * period
    let band = band - 1
  end

  * fine 0 of band 31 is 1.2 to 1.4 times slower than fine 127
  let estimate = 1.25 / f127[31]
  let guess = 1.45 / f127[31]
end

let band = 31
while band >= 0
  let flow = f0[band]
  let fhigh = f127[band]
  echo "$&band $&flow $&fhigh" >> bands.txt
  let dist = abs(0.5 * (flow + fhigh) - 1.2e9)
  if dist lt bestdist
    let bestdist = dist
    let bestband = band
  end
  let band = band - 1
end

* power at fine 64 in the band nearest 1.2 GHz, over two settled periods
let band = bestband
let units = 31 - band
let m1 = floor(units / 16)
let m0 = floor((units - 16 * m1) / 8)
let therm = units - 16 * m1 - 8 * m0
let level = m1 * vsup
alter vbm1 dc = $&level
let level = m0 * vsup
alter vbm0 dc = $&level
let level = (therm gt 0) * vsup
alter vbt0 dc = $&level
let level = (therm gt 1) * vsup
alter vbt1 dc = $&level
let level = (therm gt 2) * vsup
alter vbt2 dc = $&level
let level = (therm gt 3) * vsup
alter vbt3 dc = $&level
let level = (therm gt 4) * vsup
alter vbt4 dc = $&level
let level = (therm gt 5) * vsup
alter vbt5 dc = $&level
let level = (therm gt 6) * vsup
alter vbt6 dc = $&level
alter vf0 dc = 0
alter vf1 dc = 0
alter vf2 dc = 0
alter vf3 dc = 0
alter vf4 dc = 0
alter vf5 dc = 0
alter vf6 dc = $&vsup
let base = 2 / (f0[band] + f127[band])
let tstep = base / 50
let tnext = 0.4n + 7 * base
delete all
save v(ring1) v(half) v(VDD) v(VDDO) i(vdco) i(vout)
tran $&tstep $&tnext 0 $&tstep
meas tran tpfirst when v(ring1)=v(half) rise=4
meas tran tplast when v(ring1)=v(half) rise=6
let pdco = -i(vdco) * v(VDD)
let pout = -i(vout) * v(VDDO)
meas tran pdcoavg avg pdco from=tpfirst to=tplast
meas tran poutavg avg pout from=tpfirst to=tplast
let fmid = 2 / (tplast - tpfirst)
let fmid_ghz = fmid / 1e9
let dco_mw = pdcoavg * 1e3
let out_mw = poutavg * 1e3
echo "band_near_1g2 = $&bestband"
echo "f_near_1g2_fine64_ghz = $&fmid_ghz"
echo "dco_power_mw = $&dco_mw"
echo "outbuf_power_mw = $&out_mw"
.endc

.end
