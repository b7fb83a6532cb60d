DCO bench: every coarse band at fine 0 and 127, with its tap and output buffers
.include ../spice/dco.spice
.include ../spice/caldiv.spice
.include ../spice/prescaler.spice

* bit levels, set by the sweep below
.param sbt0=0 sbt1=0 sbt2=0 sbt3=0 sbt4=0 sbt5=0 sbt6=0 sbm0=0 sbm1=0
.param sf0=0 sf1=0 sf2=0 sf3=0 sf4=0 sf5=0 sf6=0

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

.control
echo "# band f_fine0_hz f_fine127_hz" > bands.txt

* Each run is 11 cycles after the enable edge, 50 steps a cycle. The period
* guess comes from the band above (the next one is slower by a few percent),
* with margin, so every band gets the same cycle count. Vectors are declared
* here because a vector made after a run is lost with that run's plot.
let tguess = 1n
let tstep = 0
let tstop = 0
let period = 0
let flow = 0
let fhigh = 0
let dist = 0
let bestdist = 1e12
let bestband = -1
let units = 0
let m1 = 0
let m0 = 0
let therm = 0
let on = 0
let b = 31
while b >= 0

  * 31 - band units connected: two binary parts, then the thermometer
  let units = 31 - b
  let m1 = floor(units / 16)
  let m0 = floor((units - 16 * m1) / 8)
  let therm = units - 16 * m1 - 8 * m0
  alterparam sbm1 = $&m1
  alterparam sbm0 = $&m0
  let on = therm gt 0
  alterparam sbt0 = $&on
  let on = therm gt 1
  alterparam sbt1 = $&on
  let on = therm gt 2
  alterparam sbt2 = $&on
  let on = therm gt 3
  alterparam sbt3 = $&on
  let on = therm gt 4
  alterparam sbt4 = $&on
  let on = therm gt 5
  alterparam sbt5 = $&on
  let on = therm gt 6
  alterparam sbt6 = $&on

  foreach code 0 1
    alterparam sf0 = $code
    alterparam sf1 = $code
    alterparam sf2 = $code
    alterparam sf3 = $code
    alterparam sf4 = $code
    alterparam sf5 = $code
    alterparam sf6 = $code
    reset
    let tstep = tguess / 50
    let tstop = 0.4n + 11 * tguess
    tran $&tstep $&tstop 0 $&tstep
    meas tran tfirst when v(ring1)=v(half) rise=4
    meas tran tlast when v(ring1)=v(half) rise=10
    let period = (tlast - tfirst) / 6
    if $code eq 0
      let flow = 1 / period
      let tguess = 1.15 * period
    else
      let fhigh = 1 / period
    end
  end
  echo "$&b $&flow $&fhigh" >> bands.txt

  let dist = abs(0.5 * (flow + fhigh) - 1.2e9)
  if dist lt bestdist
    let bestdist = dist
    let bestband = b
  end
  let b = b - 1
end

* power at mid fine in the band nearest 1.2 GHz
let units = 31 - bestband
let m1 = floor(units / 16)
let m0 = floor((units - 16 * m1) / 8)
let therm = units - 16 * m1 - 8 * m0
alterparam sbm1 = $&m1
alterparam sbm0 = $&m0
let on = therm gt 0
alterparam sbt0 = $&on
let on = therm gt 1
alterparam sbt1 = $&on
let on = therm gt 2
alterparam sbt2 = $&on
let on = therm gt 3
alterparam sbt3 = $&on
let on = therm gt 4
alterparam sbt4 = $&on
let on = therm gt 5
alterparam sbt5 = $&on
let on = therm gt 6
alterparam sbt6 = $&on
alterparam sf0 = 0
alterparam sf1 = 0
alterparam sf2 = 0
alterparam sf3 = 0
alterparam sf4 = 0
alterparam sf5 = 0
alterparam sf6 = 1
reset
let tguess = 1 / 1.0e9
let tstep = tguess / 50
let tstop = 0.4n + 11 * tguess
tran $&tstep $&tstop 0 $&tstep
meas tran tpfirst when v(ring1)=v(half) rise=4
meas tran tplast when v(ring1)=v(half) rise=10
let pdco = -i(vdco) * v(VDD)
let pout = -i(vout) * v(VDDO)
meas tran pdcoavg avg pdco from=tpfirst to=tplast
meas tran poutavg avg pout from=tpfirst to=tplast
let fmid = 6 / (tplast - tpfirst)
let fmid_ghz = fmid / 1e9
let dco_mw = pdcoavg * 1e3
let out_mw = poutavg * 1e3
echo "band_near_1g2 = $&bestband"
echo "f_near_1g2_fine64_ghz = $&fmid_ghz"
echo "dco_power_mw = $&dco_mw"
echo "outbuf_power_mw = $&out_mw"
.endc

.end
