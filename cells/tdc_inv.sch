v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 -160 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} 0 -120 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} 0 0 0 0 {name=p3 lab=in}
C {devices/opin.sym} 300 0 0 0 {name=p4 lab=out}
C {sky130_fd_pr/pfet_01v8.sym} 100 -60 0 0 {name=M1 L=0.15 W=2.4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -60 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l2 lab=out}
C {devices/lab_pin.sym} 120 -90 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -60 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 60 0 0 {name=M2 L=0.15 W=1.2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 60 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 120 30 0 1 {name=l6 lab=out}
C {devices/lab_pin.sym} 120 90 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 60 0 1 {name=l8 lab=VSS}
T {L=0.15: speed; Wp = 2 Wn, equal edges} 160 -80 0 0 0.2 0.2 {}
T {LVT: D near 30 ps at tt} 160 50 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 300 60 0 0 {name=C1 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 300 50 0 0 {name=l9 lab=out}
T {tap to next stage and flop, ~10 um} 320 70 0 0 0.2 0.2 {}
