* lyse-tick TDC bench: code and arbiter sweeps of the phase error at the TDC ports
.include ../spice/tdc.spice

.param vdd=1.8
.param tref=20n
.param tfirst=30.2n tdiv=1u tpulse=3.333n

vsupply VDD 0 {vdd}

* Edges inside the line need reltol=1e-4, or D reads 15 % long.
.option reltol=1e-4

* reference: 50 MHz from 50 ohm into a 1 pF pad
* The source starts high, so the operating point holds the arbiter's first flop clear. Its edges
* are 100 ps: on slower ramps the Schmitt trips between time points and ref_clk wanders by ps.
vrefclk refsrc 0 pulse({vdd} 0 1n 0.1n 0.1n {tref/2-0.1n} {tref})
rref refsrc pad 50
cpad pad 0 1p
xref VDD 0 pad ref_clk refbuf
* logic clock root behind its bridge, with route
cclk ref_clk 0 20f

* divider output, with a kit buffer standing in for the counter's output stage
vdiv divsrc 0 pulse(0 {vdd} {tfirst} 60p 60p {tpulse-60p} {tdiv})
rdiv divsrc diva 100
xdrv diva 0 0 VDD VDD div_clk sky130_fd_sc_hd__buf_2

xtdc VDD 0 div_clk ref_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 late tdc

* logic inputs behind their bridges: flop D pin and route
cq0 q0 0 4f
cq1 q1 0 4f
cq2 q2 0 4f
cq3 q3 0 4f
cq4 q4 0 4f
cq5 q5 0 4f
cq6 q6 0 4f
cq7 q7 0 4f
cq8 q8 0 4f
cq9 q9 0 4f
cq10 q10 0 4f
cq11 q11 0 4f
cq12 q12 0 4f
cq13 q13 0 4f
cq14 q14 0 4f
cq15 q15 0 4f
clate late 0 4f

.control
set num_threads=1
save v(VDD) v(ref_clk) v(div_clk) v(late) v(xtdc.n1) v(xtdc.n13) v(xtdc.vref)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* sweep plan: the code sweep in steps of D/8 over +-8.5 D and D/4 out to +-12.5 D,
* then the arbiter points in s. No arbiter point comes within 1 ns of zero.
let finespan = 8.5
let finestep = 8
let coarsestep = 4
let codespan = 12.5
let arbfirst = -9.5e-9
let arbstep = 2.1111e-9
let arbcount = 10
let leadfirst = -3.7e-9
let leadstep = 0.1e-9
let leadcount = 4
let tref = 20e-9

* first run: one divider pulse 1 ns ahead of the second reference edge
* It gives D, the driver latency and the settling times. Edge 1 finds the line idle, edge 2 the pulse, edge 3 the line idle again.
tran 20p 53.5n 0 1n
meas tran supply find v(VDD) at=1n
let half = supply/2
meas tran edge1 when v(ref_clk)=$&half rise=1
meas tran edge2 when v(ref_clk)=$&half rise=2
meas tran edge3 when v(ref_clk)=$&half rise=3
meas tran divfirst when v(div_clk)=$&half rise=1
* D where the taps cross vref, as the flops see it, so the sweep's grid keeps one phase to the thresholds
meas tran tap1 when v(xtdc.n1)=v(xtdc.vref) rise=1
meas tran tap13 when v(xtdc.n13)=v(xtdc.vref) rise=1
let step = (tap13 - tap1)/12
* the default tfirst places this pulse
let latency = divfirst - 30.2e-9
let line_step_ps = step*1e12
echo "line_step_ps = $&line_step_ps"

* settling after the reference edge: every q rises at edge 2 and falls at edge 3
let qrise = 0
let qfall = 0
let k = 0
while k < 16
  meas tran up when v(q$&k)=$&half rise=1 from=$&edge2
  meas tran down when v(q$&k)=$&half fall=1 from=$&edge3
  if up - edge2 > qrise
    let qrise = up - edge2
  end
  if down - edge3 > qfall
    let qfall = down - edge3
  end
  let k = k + 1
end
meas tran latefall when v(late)=$&half fall=1 from=$&edge2
meas tran laterise when v(late)=$&half rise=1 from=$&edge3
let q_settle_ps = qrise*1e12
if qfall > qrise
  let q_settle_ps = qfall*1e12
end
let late_settle_ps = (latefall - edge2)*1e12
if laterise - edge3 > latefall - edge2
  let late_settle_ps = (laterise - edge3)*1e12
end
echo "q_settle_ps = $&q_settle_ps"
echo "late_settle_ps = $&late_settle_ps"

* A new analysis makes a new current plot, so the sweeps take these over as variables.
let outer = (codespan - finespan)*coarsestep
set plan = ( $&finespan $&finestep $&coarsestep $&outer $&arbfirst $&arbstep $&arbcount $&leadfirst $&leadstep $&leadcount )
set found = ( $&half $&edge1 $&latency $&step $&tref )
echo "# phase_s q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 late" > tdc_sweep.txt

* five sweeps: the code sweep's three parts, the arbiter across +-T/2, and leads just past
* the divider pulse. Pulse n lands on reference edge n at first + (n-1) delta. Edge 1 needs
* no warm-up: at the operating point the reference is high, the arbiter clear and the flops
* hold a decision on the idle line.
foreach sweep 0 1 2 3 4
  destroy all
  let half = $found[1]
  let edge1 = $found[2]
  let latency = $found[3]
  let step = $found[4]
  let tref = $found[5]
  if $sweep = 0
    let points = $plan[4]
    let delta = step/$plan[3]
    let first = -$plan[1]*step - points*delta
  end
  if $sweep = 1
    let points = 2*$plan[1]*$plan[2] + 1
    let delta = step/$plan[2]
    let first = -$plan[1]*step
  end
  if $sweep = 2
    let points = $plan[4]
    let delta = step/$plan[3]
    let first = $plan[1]*step + delta
  end
  if $sweep = 3
    let points = $plan[7]
    let delta = $plan[6]
    let first = $plan[5]
  end
  if $sweep = 4
    let points = $plan[10]
    let delta = $plan[9]
    let first = $plan[8]
  end
  let start = edge1 + first - latency
  let period = tref + delta
  let stop = edge1 + (points - 1)*tref + 19.8e-9
  set run = ( $&half $&points $&first $&delta )
  alterparam tfirst = $&start
  alterparam tdiv = $&period
  reset
  tran 20p $&stop 0 1n
  let half = $run[1]
  let points = $run[2]
  let first = $run[3]
  let delta = $run[4]

  * The sources set the spacing exactly. The edge crossings, read a few ps apart by the time
  * step, give only the common shift, averaged over the run.
  let shift = 0
  let n = 0
  while n < points
    let edge = n + 1
    meas tran refedge when v(ref_clk)=$&half rise=$&edge
    meas tran divedge when v(div_clk)=$&half rise=$&edge
    let shift = shift + (divedge - refedge - first - n*delta)/points
    let n = n + 1
  end

  let n = 0
  while n < points
    let edge = n + 1
    meas tran refread when v(ref_clk)=$&half rise=$&edge
    let phase = first + n*delta + shift
    let readout = refread + 19.5e-9
    meas tran level0 find v(q0) at=$&readout
    meas tran level1 find v(q1) at=$&readout
    meas tran level2 find v(q2) at=$&readout
    meas tran level3 find v(q3) at=$&readout
    meas tran level4 find v(q4) at=$&readout
    meas tran level5 find v(q5) at=$&readout
    meas tran level6 find v(q6) at=$&readout
    meas tran level7 find v(q7) at=$&readout
    meas tran level8 find v(q8) at=$&readout
    meas tran level9 find v(q9) at=$&readout
    meas tran level10 find v(q10) at=$&readout
    meas tran level11 find v(q11) at=$&readout
    meas tran level12 find v(q12) at=$&readout
    meas tran level13 find v(q13) at=$&readout
    meas tran level14 find v(q14) at=$&readout
    meas tran level15 find v(q15) at=$&readout
    meas tran levellate find v(late) at=$&readout
    let bit0 = level0 gt half
    let bit1 = level1 gt half
    let bit2 = level2 gt half
    let bit3 = level3 gt half
    let bit4 = level4 gt half
    let bit5 = level5 gt half
    let bit6 = level6 gt half
    let bit7 = level7 gt half
    let bit8 = level8 gt half
    let bit9 = level9 gt half
    let bit10 = level10 gt half
    let bit11 = level11 gt half
    let bit12 = level12 gt half
    let bit13 = level13 gt half
    let bit14 = level14 gt half
    let bit15 = level15 gt half
    let bitlate = levellate gt half
    echo "$&phase $&bit0 $&bit1 $&bit2 $&bit3 $&bit4 $&bit5 $&bit6 $&bit7 $&bit8 $&bit9 $&bit10 $&bit11 $&bit12 $&bit13 $&bit14 $&bit15 $&bitlate" >> tdc_sweep.txt
    let n = n + 1
  end
end
.endc

.end
