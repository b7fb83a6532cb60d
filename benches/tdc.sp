* lyse-tick TDC bench: code and arbiter sweeps of the phase error at the TDC ports
.include ../spice/tdc.spice

.param vdd=1.8
.param tref=20n tpulse=3.333n

vsupply VDD 0 {vdd}
* the TDC on a supply of its own, for its power
vtdc VDDTDC 0 {vdd}

* The flops' hold nodes carry a few fC, far below the default charge tolerance of 10 fC, so
* the time step ignored them and the held levels jittered by 20 mV from point to point.
* bypass skips devices whose terminals have not moved; against a run without it, every
* threshold moved by less than 0.2 ps and the run took a fifth less CPU. ngspice's default
* solver (Sparse) stays: KLU took a fifth less CPU at tt but moved two of the 16 thresholds
* by a bracket (4.3 and 3.5 ps) and D by 0.26 ps.
.option reltol=1e-3 chgtol=1e-16 bypass=1

* the kit's mismatch switch, 1 in a mismatch sample
.csparam mismatch = {MC_MM_SWITCH}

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
* One pulse 1 ns ahead of the second reference edge for the first run. The sweeps replace the
* source's corner list with alter, which keeps every digit and needs no reset: alterparam and
* reset rebuild the netlist, 12 s of CPU a time.
vdiv divsrc 0 pwl(0 0 30.2n 0 30.26n {vdd} 33.533n {vdd} 33.593n 0)
rdiv divsrc diva 100
xdrv diva 0 0 VDD VDD div_clk sky130_fd_sc_hd__buf_2

xtdc VDDTDC 0 div_clk ref_clk q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 late tdc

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
save v(VDD) v(ref_clk) v(div_clk) v(late) v(xtdc.n1) v(xtdc.n13) i(vtdc)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)

* sweep plan, in steps: every threshold in a bracket of 1/8 step on a grid from -8.5 steps,
* four points on each side out to 12.5 steps for the saturation check
let inner = 8.5
let cells = 8*2*inner
let outer = vector(4)
let outer[0] = 9.5
let outer[1] = 11
let outer[2] = 12
let outer[3] = 12.5
* arbiter points (s): ten across +-T/2, then six leads from inside the divider pulse to past its end
let arbfirst = -9.5e-9
let arbstep = 19e-9/9
let leadfirst = -3.7e-9
let leadstep = 0.1e-9
let tref = 20e-9
let tpulse = 3.333e-9
let ramp = 60e-12
* The search starts from the two middle thresholds, placed as if the code read +0.2 at zero
* error (-0.1 to +0.4 at the corners and on the ten samples). A wrong guess costs periods,
* not accuracy.
let guess = 0.2
let passes = 24

* These vectors live in the constant plot, so every later analysis sees them. After a run
* they are changed by element only: a whole assignment would make a copy in the run's plot.
let found = vector(5)*0
let lower = vector(16)*0 - 1
let upper = vector(16)*0 + cells + 1
let jump = vector(16)*0 + 1
let probed = vector(cells + 1)*0
let planned = vector(64)*0
let target = vector(64)*0
let row = vector(17)*0
let state = vector(4)*0
let phases = vector(cells + 25)*0
let readings = vector(17*(cells + 25))*0

* first run: one divider pulse 1 ns ahead of the second reference edge
* It gives D, the driver latency and the settling times. Edge 1 finds the line idle, edge 2 the pulse, edge 3 the line idle again.
tran 20p 53.5n 0 1n
meas tran supply find v(VDD) at=1n
let half = supply/2
meas tran edge1 when v(ref_clk)=$&half rise=1
meas tran edge2 when v(ref_clk)=$&half rise=2
meas tran edge3 when v(ref_clk)=$&half rise=3
meas tran divfirst when v(div_clk)=$&half rise=1
* D between taps 1 and 13 of the line at half supply
meas tran tap1 when v(xtdc.n1)=$&half rise=1
meas tran tap13 when v(xtdc.n13)=$&half rise=1
let step = (tap13 - tap1)/12
* the source edge starts at 30.2 ns
let latency = divfirst - 30.2e-9
let line_step_ps = step*1e12
echo "line_step_ps = $&line_step_ps"
let found[0] = half
let found[1] = edge1
let found[2] = latency
let found[3] = step
let found[4] = supply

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

* power over one reference period that holds one divider pulse
let from = edge2 - 2e-9
let till = edge3 - 2e-9
meas tran tdc_current avg i(vtdc) from=$&from to=$&till
let tdc_power_uw = -tdc_current*supply*1e6
echo "tdc_power_uw = $&tdc_power_uw"

* A mismatch sample runs the threshold search alone: the mismatch rows read only the offset
* and the DNL, and saturation and the arbiter are judged at the corners.
if mismatch = 0
  echo "# sweep: full" > tdc_sweep.txt
else
  echo "# sweep: thresholds" > tdc_sweep.txt
end
echo "# phase_s q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 late" >> tdc_sweep.txt

* Bit k reads 1 below threshold k and 0 above it, so a threshold is found once two
* neighbouring cells of the grid read 1 and 0. The grid is the one on which an even sweep at
* half a step and two halvings of each bracket end. Every bit of every period narrows its own
* threshold's bracket.
* Pass 1 tries the guessed pair of cells of the two middle thresholds. Each later pass tries,
* for every open threshold next to a found one, the pair that the found one predicts at the
* mean spacing of those found: two steps away first, because odd and even taps differ, else
* one step away. A pair that misses moves by 1, 2, 4 ... cells the way it missed, inside the
* bracket that every bit so far has left.
* If no open threshold has a found neighbour, each starts from the guess.
* Slot n puts its divider edge at phase planned[n] to reference edge n + 1. The first pass
* also carries the saturation points and the arbiter points; these rise, so no pulse overlaps
* the one before it. Edge 1 needs no warm-up: at the operating point the reference is high,
* the arbiter clear and the flops hold a decision on the idle line.
* Every slot keeps the full 20 ns period: with 5 ns from the flops' reset to the next sample
* the thresholds moved by 0.17 ps on average, with 3.3 ns by 0.5 ps.
let state[1] = 1
while state[1] > 0
  destroy all
  let half = found[0]
  let edge1 = found[1]
  let latency = found[2]
  let step = found[3]
  let high = found[4]
  let grid = step/8
  let origin = -inner*step

  * found thresholds and their mean spacing in cells
  let solved = vector(16)*0
  let lowest = -1
  let highest = -1
  let k = 0
  while k < 16
    if upper[k] - lower[k] = 1
      let solved[k] = 1
      if lowest < 0
        let lowest = k
      end
      let highest = k
    end
    let k = k + 1
  end
  * Two neighbours alone give one code's width, which is up to 1/4 off, so the mean spacing
  * waits for found thresholds four steps apart.
  let pitch = 8
  if highest - lowest ge 4
    let pitch = (lower[lowest] - lower[highest])/(highest - lowest)
  end

  let n = 0
  let pending = 0
  foreach gated 1 0
    if (n = 0) & (($gated = 1) | (pending > 0))
      let pending = 0
      let k = 0
      while k < 16
        let lo = lower[k]
        let hi = upper[k]
        if hi - lo > 1
          let pending = pending + 1
          * guide: a found threshold two steps away, else one step away
          let guide = -1
          foreach distance 2 -2 1 -1
            let other = k + $distance
            if (guide < 0) & (other ge 0) & (other < 16)
              if solved[other] = 1
                let guide = other
              end
            end
          end
          let aim = -1
          if guide ge 0
            let aim = floor(lower[guide] + (guide - k)*pitch + 0.5)
          else
            if ($gated = 0) | (k = 7) | (k = 8)
              let aim = floor(((7.5 - k + guess)*step - origin)/grid)
            end
          end
          if aim > -1
            let picks = 0
            foreach offset 0 1
              let cell = aim + $offset
              if (cell > lo) & (cell < hi) & (cell ge 0) & (cell le cells)
                if probed[cell] = 0
                  let probed[cell] = 1
                  let planned[n] = origin + cell*grid
                  let target[n] = cell
                  let n = n + 1
                  let picks = picks + 1
                end
              end
            end
            * the pair missed: step from the side it missed on, or halve the bracket
            if picks = 0
              if (aim ge hi - 1) & (hi le cells)
                let cell = hi - jump[k]
              else
                if lo ge 0
                  let cell = lo + jump[k]
                else
                  let cell = hi - jump[k]
                end
              end
              let jump[k] = 2*jump[k]
              if (lo ge 0) & (hi le cells) & ((cell le lo) | (cell ge hi))
                let cell = floor((lo + hi)/2)
              end
              let cell = cell*(cell gt 0)
              if cell > cells
                let cell = cells
              end
              if probed[cell] = 0
                let probed[cell] = 1
                let planned[n] = origin + cell*grid
                let target[n] = cell
                let n = n + 1
              end
            end
          end
        end
        let k = k + 1
      end
    end
  end

  if (state[0] = 0) & (mismatch = 0)
    let m = 0
    while m < 4
      let planned[n] = -outer[m]*step
      let target[n] = -1
      let n = n + 1
      let planned[n] = outer[m]*step
      let target[n] = -1
      let n = n + 1
      let m = m + 1
    end
    let m = 0
    while m < 16
      if m < 10
        let planned[n] = arbfirst + m*arbstep
      else
        let planned[n] = leadfirst + (m - 10)*leadstep
      end
      let target[n] = -1
      let n = n + 1
      let m = m + 1
    end
  end
  let points = n
  let state[0] = state[0] + 1
  let state[1] = points*(state[0] lt passes)
  let state[2] = state[2] + points

  if points > 0
    * the divider source's corners: rise, top, fall for every slot
    let wave = vector(2 + 8*points)*0
    let n = 0
    while n < points
      let edge = edge1 + n*tref + planned[n] - latency
      let corner = 2 + 8*n
      let wave[corner] = edge
      let corner = corner + 2
      let wave[corner] = edge + ramp
      let corner = corner + 1
      let wave[corner] = high
      let corner = corner + 1
      let wave[corner] = edge + tpulse
      let corner = corner + 1
      let wave[corner] = high
      let corner = corner + 1
      let wave[corner] = edge + tpulse + ramp
      let n = n + 1
    end
    alter @vdiv[pwl] = wave
    let stop = edge1 + (points - 1)*tref + 19.8e-9
    tran 20p $&stop 0 1n

    * The source sets the phases exactly. The edge crossings, read a few ps apart by the time
    * step, give only the common shift, averaged over every period of every pass.
    let n = 0
    while n < points
      let edge = n + 1
      meas tran refedge when v(ref_clk)=$&half rise=$&edge
      meas tran divedge when v(div_clk)=$&half rise=$&edge
      let state[3] = state[3] + divedge - refedge - planned[n]
      let n = n + 1
    end

    let n = 0
    while n < points
      let edge = n + 1
      meas tran refread when v(ref_clk)=$&half rise=$&edge
      let readout = refread + 19.5e-9
      let slot = state[2] - points + n
      let phases[slot] = planned[n]
      let k = 0
      while k < 17
        if k < 16
          meas tran level find v(q$&k) at=$&readout
        else
          meas tran level find v(late) at=$&readout
        end
        let row[k] = level gt half
        let readings[17*slot + k] = row[k]
        let k = k + 1
      end

      let cell = target[n]
      if cell ge 0
        let k = 0
        while k < 16
          if row[k] = 1
            if cell > lower[k]
              let lower[k] = cell
            end
          else
            if cell < upper[k]
              let upper[k] = cell
            end
          end
          let k = k + 1
        end
      end
      let n = n + 1
    end
  end
end

* the rows, each phase with the common shift
let shift = state[3]/state[2]
let slot = 0
while slot < state[2]
  let phase = phases[slot] + shift
  let k = 0
  while k < 17
    let row[k] = readings[17*slot + k]
    let k = k + 1
  end
  echo $&phase $&row >> tdc_sweep.txt
  let slot = slot + 1
end
let search_passes = state[0]
let search_periods = state[2]
echo "search_passes = $&search_passes"
echo "search_periods = $&search_periods"
.endc
.end
