* lyse-tick TDC: 16-step signed flash with an early/late arbiter
.subckt tdc VDD VSS start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 late

* start buffer
* The dummy load on n0 trims the mid-code: zero error reads between taps 7 and 8.
xb1 VDD VSS start n0 tdc_inv
xb1load VDD VSS n0 nload tdc_inv

* delay line, taps n0 to n15; n0 falls on a rising start
xl1 VDD VSS n0 n1 tdc_inv
xl2 VDD VSS n1 n2 tdc_inv
xl3 VDD VSS n2 n3 tdc_inv
xl4 VDD VSS n3 n4 tdc_inv
xl5 VDD VSS n4 n5 tdc_inv
xl6 VDD VSS n5 n6 tdc_inv
xl7 VDD VSS n6 n7 tdc_inv
xl8 VDD VSS n7 n8 tdc_inv
xl9 VDD VSS n8 n9 tdc_inv
xl10 VDD VSS n9 n10 tdc_inv
xl11 VDD VSS n10 n11 tdc_inv
xl12 VDD VSS n11 n12 tdc_inv
xl13 VDD VSS n12 n13 tdc_inv
xl14 VDD VSS n13 n14 tdc_inv
xl15 VDD VSS n14 n15 tdc_inv
xl16 VDD VSS n15 n16 tdc_inv

* stop replica, half the line
xr1 VDD VSS stop r1 tdc_inv
xr2 VDD VSS r1 r2 tdc_inv
xr3 VDD VSS r2 r3 tdc_inv
xr4 VDD VSS r3 r4 tdc_inv
xr5 VDD VSS r4 r5 tdc_inv
xr6 VDD VSS r5 r6 tdc_inv
xr7 VDD VSS r6 r7 tdc_inv
xr8 VDD VSS r7 r8 tdc_inv

* flop clocks
* track falls at the sampling instant and freezes tap and vref in every flop. fire falls
* two stages later and starts the decision, so the taps are held before any flop fires.
xtrack0 VDD VSS r6 track tdc_inv
xtrack1 VDD VSS r6 track tdc_inv
xtrack2 VDD VSS r6 track tdc_inv
xtrack3 VDD VSS r6 track tdc_inv
xtrack4 VDD VSS r6 track tdc_inv
xtrack5 VDD VSS r6 track tdc_inv
xtrack6 VDD VSS r6 track tdc_inv
xtrack7 VDD VSS r6 track tdc_inv
xfire0 VDD VSS r8 fire tdc_inv
xfire1 VDD VSS r8 fire tdc_inv

* comparison level: an inverter with input and output joined sits at its own switching point
xvref VDD VSS vref vref tdc_inv

* tap flops
* Every flop compares its tap with vref. Odd taps rise and take q, even taps fall and take qb,
* so q[k] = 1 once the start edge has passed tap k.
xs0 VDD VSS track fire n0 vref qn0 q0 tdc_sa
xs1 VDD VSS track fire n1 vref q1 qn1 tdc_sa
xs2 VDD VSS track fire n2 vref qn2 q2 tdc_sa
xs3 VDD VSS track fire n3 vref q3 qn3 tdc_sa
xs4 VDD VSS track fire n4 vref qn4 q4 tdc_sa
xs5 VDD VSS track fire n5 vref q5 qn5 tdc_sa
xs6 VDD VSS track fire n6 vref qn6 q6 tdc_sa
xs7 VDD VSS track fire n7 vref q7 qn7 tdc_sa
xs8 VDD VSS track fire n8 vref qn8 q8 tdc_sa
xs9 VDD VSS track fire n9 vref q9 qn9 tdc_sa
xs10 VDD VSS track fire n10 vref qn10 q10 tdc_sa
xs11 VDD VSS track fire n11 vref q11 qn11 tdc_sa
xs12 VDD VSS track fire n12 vref qn12 q12 tdc_sa
xs13 VDD VSS track fire n13 vref q13 qn13 tdc_sa
xs14 VDD VSS track fire n14 vref qn14 q14 tdc_sa
xs15 VDD VSS track fire n15 vref q15 qn15 tdc_sa

* early/late arbiter, clocked at the end of the replica
* Its flip-flops load their clock net by an amount that depends on their state, so they stay off r6,
* which times the sampling.
xarb VDD VSS start stop r8 late tdc_arb
.ends
