* lyse-tick TDC: 16-step signed flash on complementary taps, with an early/late arbiter
.subckt tdc VDD VSS start stop q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 late

* splitter
* n0 comes three stages after start and nb0 two, so sb1 carries two dummy inputs to bring
* them together. Skew left here moves the level where n and nb cross, up on odd taps and
* down on even ones, and the switches then hold odd and even taps at different instants:
* 13 ps of skew gave code widths of 0.64 and 1.40 steps.
xsa1 VDD VSS start sa1 tdc_inv
xsa2 VDD VSS sa1 sa2 tdc_inv
xsa3 VDD VSS sa2 n0 tdc_inv
xsb1 VDD VSS start sb1 tdc_inv
xsb2 VDD VSS sb1 nb0 tdc_inv
xsbload0 VDD VSS sb1 sbload0 tdc_inv
xsbload1 VDD VSS sb1 sbload1 tdc_inv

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

* complementary line, taps nb0 to nb15
xlb1 VDD VSS nb0 nb1 tdc_inv
xlb2 VDD VSS nb1 nb2 tdc_inv
xlb3 VDD VSS nb2 nb3 tdc_inv
xlb4 VDD VSS nb3 nb4 tdc_inv
xlb5 VDD VSS nb4 nb5 tdc_inv
xlb6 VDD VSS nb5 nb6 tdc_inv
xlb7 VDD VSS nb6 nb7 tdc_inv
xlb8 VDD VSS nb7 nb8 tdc_inv
xlb9 VDD VSS nb8 nb9 tdc_inv
xlb10 VDD VSS nb9 nb10 tdc_inv
xlb11 VDD VSS nb10 nb11 tdc_inv
xlb12 VDD VSS nb11 nb12 tdc_inv
xlb13 VDD VSS nb12 nb13 tdc_inv
xlb14 VDD VSS nb13 nb14 tdc_inv
xlb15 VDD VSS nb14 nb15 tdc_inv
xlb16 VDD VSS nb15 nb16 tdc_inv

* stop replica
* It matches the splitter and half the line, so zero error reads mid-code.
xr1 VDD VSS stop r1 tdc_inv
xr2 VDD VSS r1 r2 tdc_inv
xr3 VDD VSS r2 r3 tdc_inv
xr4 VDD VSS r3 r4 tdc_inv
xr5 VDD VSS r4 r5 tdc_inv
xr6 VDD VSS r5 r6 tdc_inv
xr7 VDD VSS r6 r7 tdc_inv
xr8 VDD VSS r7 r8 tdc_inv
xr9 VDD VSS r8 r9 tdc_inv
xr10 VDD VSS r9 r10 tdc_inv

* flop clocks
* track falls at the sampling instant and freezes both taps in every flop. fire falls two
* stages later and starts the decision, so the taps are held before any flop fires.
xtrack0 VDD VSS r8 track tdc_inv
xtrack1 VDD VSS r8 track tdc_inv
xtrack2 VDD VSS r8 track tdc_inv
xtrack3 VDD VSS r8 track tdc_inv
xtrack4 VDD VSS r8 track tdc_inv
xtrack5 VDD VSS r8 track tdc_inv
xtrack6 VDD VSS r8 track tdc_inv
xtrack7 VDD VSS r8 track tdc_inv
xfire0 VDD VSS r10 fire tdc_inv
xfire1 VDD VSS r10 fire tdc_inv

* tap flops
* Every flop compares tap k with its complement. Odd taps rise and take q, even taps fall and
* take qb, so q[k] = 1 once the start edge has passed tap k.
xs0 VDD VSS track fire n0 nb0 qn0 q0 tdc_sa
xs1 VDD VSS track fire n1 nb1 q1 qn1 tdc_sa
xs2 VDD VSS track fire n2 nb2 qn2 q2 tdc_sa
xs3 VDD VSS track fire n3 nb3 q3 qn3 tdc_sa
xs4 VDD VSS track fire n4 nb4 qn4 q4 tdc_sa
xs5 VDD VSS track fire n5 nb5 q5 qn5 tdc_sa
xs6 VDD VSS track fire n6 nb6 qn6 q6 tdc_sa
xs7 VDD VSS track fire n7 nb7 q7 qn7 tdc_sa
xs8 VDD VSS track fire n8 nb8 qn8 q8 tdc_sa
xs9 VDD VSS track fire n9 nb9 q9 qn9 tdc_sa
xs10 VDD VSS track fire n10 nb10 qn10 q10 tdc_sa
xs11 VDD VSS track fire n11 nb11 q11 qn11 tdc_sa
xs12 VDD VSS track fire n12 nb12 qn12 q12 tdc_sa
xs13 VDD VSS track fire n13 nb13 q13 qn13 tdc_sa
xs14 VDD VSS track fire n14 nb14 qn14 q14 tdc_sa
xs15 VDD VSS track fire n15 nb15 q15 qn15 tdc_sa

* early/late arbiter, clocked at the end of the replica
* Its flip-flops load their clock net by an amount that depends on their state, so they stay off r8,
* which times the sampling. The divider edge reaches it through two stages, as it reaches the line
* through the splitter: straight from start, late flipped at +7.3 D at ff, too close to the code's end.
xab1 VDD VSS start ab1 tdc_inv
xab2 VDD VSS ab1 arbstart tdc_inv
xarb VDD VSS arbstart stop r10 late tdc_arb
.ends
