v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} 0 0 0 0 {name=p1 lab=ck}
C {devices/ipin.sym} 0 40 0 0 {name=p2 lab=d}
C {devices/opin.sym} 900 0 0 0 {name=p3 lab=q}
C {devices/opin.sym} 900 40 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} 0 -120 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} 0 120 0 0 {name=p6 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l1 lab=d}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l2 lab=n1}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l5 lab=ck}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l6 lab=a}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l7 lab=n1}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 50 0 0 {name=M3 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 50 0 0 {name=l9 lab=d}
C {devices/lab_pin.sym} 120 20 0 1 {name=l10 lab=a}
C {devices/lab_pin.sym} 120 80 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 120 50 0 1 {name=l12 lab=VSS}
T {W=1 stack: a rises in time} 150 -240 0 0 0.2 0.2 {}
T {clock device next to a} 150 -70 0 0 0.2 0.2 {}
T {W=0.5: fast fall} 150 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M4 L=0.15 W=0.8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l13 lab=ck}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l14 lab=b}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -20 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -20 0 0 {name=l17 lab=a}
C {devices/lab_pin.sym} 320 -50 0 1 {name=l18 lab=b}
C {devices/lab_pin.sym} 320 10 0 1 {name=l19 lab=n2}
C {devices/lab_pin.sym} 320 -20 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 80 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 80 0 0 {name=l21 lab=ck}
C {devices/lab_pin.sym} 320 50 0 1 {name=l22 lab=n2}
C {devices/lab_pin.sym} 320 110 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 80 0 1 {name=l24 lab=VSS}
T {precharge b} 340 -180 0 0 0.2 0.2 {}
T {W=1: b falls before qb dips} 340 10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -150 0 0 {name=M7 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -150 0 0 {name=l25 lab=b}
C {devices/lab_pin.sym} 520 -120 0 1 {name=l26 lab=qb}
C {devices/lab_pin.sym} 520 -180 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 520 -150 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 -20 0 0 {name=M8 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 -20 0 0 {name=l29 lab=ck}
C {devices/lab_pin.sym} 520 -50 0 1 {name=l30 lab=qb}
C {devices/lab_pin.sym} 520 10 0 1 {name=l31 lab=n3}
C {devices/lab_pin.sym} 520 -20 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 500 80 0 0 {name=M9 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 80 0 0 {name=l33 lab=b}
C {devices/lab_pin.sym} 520 50 0 1 {name=l34 lab=n3}
C {devices/lab_pin.sym} 520 110 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 520 80 0 1 {name=l36 lab=VSS}
T {W=1.5: qb rise} 540 -180 0 0 0.2 0.2 {}
T {W=0.65: small qb dip} 540 10 0 0 0.2 0.2 {}
T {q driver: 10 fF start input} 740 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=M10 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 -80 0 0 {name=l37 lab=qb}
C {devices/lab_pin.sym} 720 -50 0 1 {name=l38 lab=q}
C {devices/lab_pin.sym} 720 -110 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 720 -80 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 40 0 0 {name=M11 L=0.15 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 40 0 0 {name=l41 lab=qb}
C {devices/lab_pin.sym} 720 10 0 1 {name=l42 lab=q}
C {devices/lab_pin.sym} 720 70 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 720 40 0 1 {name=l44 lab=VSS}
C {devices/parax_cap.sym} 900 110 0 0 {name=C1 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 900 100 0 0 {name=l45 lab=q}
C {devices/parax_cap.sym} 1000 110 0 0 {name=C2 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1000 100 0 0 {name=l46 lab=qb}
T {q: route to next stage, ~20 um} 900 160 0 0 0.2 0.2 {}
T {qb: local feedback, ~10 um} 1000 190 0 0 0.2 0.2 {}
