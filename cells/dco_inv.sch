v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -100 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 -60 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -200 -20 0 0 {name=p5 lab=en}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M1 L=0.3 W=36 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l2 lab=out}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2 L=0.3 W=18 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l6 lab=out}
C {devices/lab_pin.sym} 120 30 0 1 {name=l7 lab=foot}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
T {L=0.3: flicker; sets band 31 with the bank} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M3 L=0.15 W=54 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 100 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 120 70 0 1 {name=l10 lab=foot}
C {devices/lab_pin.sym} 120 130 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l12 lab=VSS}
T {footer 3x: little pull-down loss} 160 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l13 lab=en}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l14 lab=out}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l16 lab=VDD}
T {holds out high when stopped} 460 -110 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 400 70 0 0 {name=C1 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 400 60 0 0 {name=l17 lab=out}
T {route to next stage and bank, ~20 um} 420 80 0 0 0.2 0.2 {}
