v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 -80 0 0 {name=p4 lab=ck}
C {devices/opin.sym} -200 -40 0 0 {name=p5 lab=ckb}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l1 lab=in}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l2 lab=mid}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M2 L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 0 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l6 lab=mid}
C {devices/lab_pin.sym} 120 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 120 0 0 1 {name=l8 lab=VSS}
T {same input as the p2 dummy} 160 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=M3 L=0.15 W=10 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l9 lab=mid}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l10 lab=ck}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M4 L=0.15 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 0 0 0 {name=l13 lab=mid}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l14 lab=ck}
C {devices/lab_pin.sym} 420 30 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 -100 0 0 {name=M5 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l18 lab=ckb}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l19 lab=mid}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=M6 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 0 0 0 {name=l21 lab=VSS}
C {devices/lab_pin.sym} 720 30 0 1 {name=l22 lab=ckb}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l23 lab=mid}
C {devices/lab_pin.sym} 720 0 0 1 {name=l24 lab=VDD}
T {open pass gate on ckb matches the ck inverter: skew under 30 ps} 460 -160 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1000 10 0 0 {name=C1 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l25 lab=ck}
C {devices/parax_cap.sym} 1000 110 0 0 {name=C2 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l26 lab=ckb}
T {routes to prescaler and /8, ~30 um each} 1020 20 0 0 0.2 0.2 {}
