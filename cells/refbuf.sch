v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=in}
C {devices/opin.sym} -300 -80 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l2 lab=sp}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 120 30 0 1 {name=l6 lab=sb}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l7 lab=sp}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -40 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -40 0 0 {name=l9 lab=sb}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l10 lab=VSS}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l11 lab=sp}
C {devices/lab_pin.sym} 320 -40 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 120 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 120 0 0 {name=l13 lab=in}
C {devices/lab_pin.sym} 120 90 0 1 {name=l14 lab=sb}
C {devices/lab_pin.sym} 120 150 0 1 {name=l15 lab=sn}
C {devices/lab_pin.sym} 120 120 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 220 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 220 0 0 {name=l17 lab=in}
C {devices/lab_pin.sym} 120 190 0 1 {name=l18 lab=sn}
C {devices/lab_pin.sym} 120 250 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 120 220 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 160 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 160 0 0 {name=l21 lab=sb}
C {devices/lab_pin.sym} 320 130 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 320 190 0 1 {name=l23 lab=sn}
C {devices/lab_pin.sym} 320 160 0 1 {name=l24 lab=VSS}
T {input stacks} -140 60 0 0 0.2 0.2 {}
T {feedback pair: trips at 1.2 V up, 0.5 V down} 340 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -40 0 0 {name=M7 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -40 0 0 {name=l25 lab=sb}
C {devices/lab_pin.sym} 620 -10 0 1 {name=l26 lab=out}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -40 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 80 0 0 {name=M8 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 80 0 0 {name=l29 lab=sb}
C {devices/lab_pin.sym} 620 50 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 620 110 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 620 80 0 1 {name=l32 lab=VSS}
T {drives stop and logic clock root} 640 -80 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 800 80 0 0 {name=C1 gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 800 70 0 0 {name=l33 lab=out}
T {route to TDC and logic, ~50 um} 820 90 0 0 0.2 0.2 {}
