* lyse-tick TDC: signed 16-step flash, arbiter for the sign beyond the range
.subckt tdc VDD VSS start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 late

* start buffer
* Its delay stands for the clock buffer and the flops' aperture, so that zero error reads mid-code.
xb1 VDD VSS start nb1 tdc_inv
xb2 VDD VSS nb1 n0 tdc_inv


* delay line, taps n0 to n15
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

* flop clock, four stages in parallel
* c1 falls at the sampling instant: the flops' switches open and their tails fire.
xc1a VDD VSS r8 c1 tdc_inv
xc1b VDD VSS r8 c1 tdc_inv
xc1c VDD VSS r8 c1 tdc_inv
xc1d VDD VSS r8 c1 tdc_inv

* comparison level: an inverter with input and output joined sits at its own switching point
xvref VDD VSS vref vref tdc_inv

* flops on the taps
* Each flop compares tap k with vref. The taps alternate in polarity, so the odd flops take them swapped.
xs0 VDD VSS c1 n0 vref q0 tdc_sa
xs1 VDD VSS c1 vref n1 q1 tdc_sa
xs2 VDD VSS c1 n2 vref q2 tdc_sa
xs3 VDD VSS c1 vref n3 q3 tdc_sa
xs4 VDD VSS c1 n4 vref q4 tdc_sa
xs5 VDD VSS c1 vref n5 q5 tdc_sa
xs6 VDD VSS c1 n6 vref q6 tdc_sa
xs7 VDD VSS c1 vref n7 q7 tdc_sa
xs8 VDD VSS c1 n8 vref q8 tdc_sa
xs9 VDD VSS c1 vref n9 q9 tdc_sa
xs10 VDD VSS c1 n10 vref q10 tdc_sa
xs11 VDD VSS c1 vref n11 q11 tdc_sa
xs12 VDD VSS c1 n12 vref q12 tdc_sa
xs13 VDD VSS c1 vref n13 q13 tdc_sa
xs14 VDD VSS c1 n14 vref q14 tdc_sa
xs15 VDD VSS c1 vref n15 q15 tdc_sa

* early/late arbiter
xarb VDD VSS start stop r8 late tdc_arb
.ends
