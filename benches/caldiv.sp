caldiv bench: static /8 counting the ring from 0.2 to 2.4 GHz
.include ../spice/caldiv.spice

.param per=5n

Vdd VDD 0 {vdd}
Vss VSS 0 0

* ring tap: 80 ps edges behind the tap node's drive
Vtap src 0 pulse(0 {vdd} 0 80p 80p {per/2-80p} {per})
Rtap src tap 500

Xtap VDD VSS tap ck ckb tapbuf

* prescaler clock inputs on ck and ckb (estimate)
Cpre ck VSS 23f
Cpreb ckb VSS 23f

Xdut VDD VSS ck fclk caldiv

* fclk route to the logic's clock root (estimate)
Cfclk fclk VSS 10f

.control
* The sweep must reach 2.4 GHz, which the fastest band stays below at every
* corner (dco.f_highest_ghz), so it spans 0.2 GHz to the fastest band.
set fghz = ( 0.2 0.3 0.5 0.7 1.0 1.35 1.7 2.0 2.4 )
echo $fghz > caldiv_plan.txt

* 66 input cycles each: start-up and seven fclk periods, 50 steps a cycle
foreach f $fghz
  let period = 1e-9 / $f
  let tstep = period / 50
  let tstop = 66 * period
  alterparam per = $&period
  reset
  tran $&tstep $&tstop 0 $&tstep
  wrdata caldiv_{$f}.txt v(ck) v(fclk)
end
.endc

.end
