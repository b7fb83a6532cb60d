v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/opin.sym} -400 -220 0 0 {name=p3 lab=nbias}
C {devices/opin.sym} -400 -180 0 0 {name=p4 lab=pbias}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=M3 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=pbias}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=pbias}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M4 L=1 W=8 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l5 lab=ncore}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l7 lab=pbias}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l8 lab=VDD}
T {PMOS 1:1, L=1: low Vds error} -20 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.5 W=10 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l9 lab=pbias}
C {devices/lab_pin.sym} 20 30 0 1 {name=l10 lab=sr}
C {devices/lab_pin.sym} -20 0 0 0 {name=l11 lab=ncore}
C {devices/lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M1 L=0.5 W=10 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 320 -30 0 1 {name=l13 lab=ncore}
C {devices/lab_pin.sym} 320 30 0 1 {name=l14 lab=VSS}
C {devices/lab_pin.sym} 280 0 0 0 {name=l15 lab=ncore}
C {devices/lab_pin.sym} 320 0 0 1 {name=l16 lab=VSS}
T {K = 8, W/L = 20: moderate inversion} -20 60 0 0 0.2 0.2 {}
T {keeps 14..27 uA over PVT} -20 85 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 20 150 0 0 {name=R1 W=0.35 L=2 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 20 120 0 1 {name=l17 lab=sr}
C {devices/lab_pin.sym} 20 180 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 0 150 0 0 {name=l19 lab=VSS}
T {3k: 31 uA in the core} 60 170 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M5 L=1 W=4.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l20 lab=nbias}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l21 lab=VDD}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l22 lab=pbias}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l23 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M6 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l24 lab=nbias}
C {devices/lab_pin.sym} 620 30 0 1 {name=l25 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 0 {name=l26 lab=nbias}
C {devices/lab_pin.sym} 620 0 0 1 {name=l27 lab=VSS}
T {19 uA out} 580 -280 0 0 0.2 0.2 {}
T {unit of every tail (W=1 L=1)} 580 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=MS1 L=8 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -170 0 1 {name=l28 lab=su}
C {devices/lab_pin.sym} 920 -230 0 1 {name=l29 lab=VDD}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l30 lab=VSS}
C {devices/lab_pin.sym} 920 -200 0 1 {name=l31 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MS2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l32 lab=su}
C {devices/lab_pin.sym} 920 30 0 1 {name=l33 lab=VSS}
C {devices/lab_pin.sym} 880 0 0 0 {name=l34 lab=nbias}
C {devices/lab_pin.sym} 920 0 0 1 {name=l35 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=MS3 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l36 lab=pbias}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l37 lab=VSS}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l38 lab=su}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l39 lab=VSS}
T {start-up: su high while nbias low} 880 60 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1300 -200 0 0 {name=Cn gnd=VSS value=5f m=1}
C {devices/lab_pin.sym} 1300 -210 0 0 {name=l40 lab=nbias}
C {devices/parax_cap.sym} 1300 -100 0 0 {name=Cp gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 1300 -110 0 0 {name=l41 lab=pbias}
T {nbias to three cells and converter, ~50 um} 1340 -180 0 0 0.2 0.2 {}
