v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -220 0 0 {name=p3 lab=in}
C {devices/opin.sym} -200 -180 0 0 {name=p4 lab=out}
C {devices/ipin.sym} -200 -140 0 0 {name=p5 lab=f0}
C {devices/ipin.sym} -200 -100 0 0 {name=p6 lab=f1}
C {devices/ipin.sym} -200 -60 0 0 {name=p7 lab=f2}
C {devices/ipin.sym} -200 -20 0 0 {name=p8 lab=f3}
C {devices/ipin.sym} -200 20 0 0 {name=p9 lab=f4}
C {devices/ipin.sym} -200 60 0 0 {name=p10 lab=f5}
C {devices/ipin.sym} -200 100 0 0 {name=p11 lab=f6}
C {devices/ipin.sym} -200 140 0 0 {name=p12 lab=d0}
C {devices/ipin.sym} -200 180 0 0 {name=p13 lab=d1}
C {devices/ipin.sym} -200 220 0 0 {name=p14 lab=d2}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l1 lab=f0_b}
C {devices/lab_pin.sym} 120 -170 0 1 {name=l2 lab=f0_p}
C {devices/lab_pin.sym} 120 -230 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -100 0 0 {name=M2 L=0.3 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -100 0 0 {name=l5 lab=in}
C {devices/lab_pin.sym} 120 -70 0 1 {name=l6 lab=out}
C {devices/lab_pin.sym} 120 -130 0 1 {name=l7 lab=f0_p}
C {devices/lab_pin.sym} 120 -100 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 0 0 0 {name=M3 L=0.3 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 0 0 0 {name=l9 lab=in}
C {devices/lab_pin.sym} 120 -30 0 1 {name=l10 lab=out}
C {devices/lab_pin.sym} 120 30 0 1 {name=l11 lab=f0_n}
C {devices/lab_pin.sym} 120 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M4 L=1.5 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 100 0 0 {name=l13 lab=f0}
C {devices/lab_pin.sym} 120 70 0 1 {name=l14 lab=f0_n}
C {devices/lab_pin.sym} 120 130 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -200 0 0 {name=l17 lab=f0}
C {devices/lab_pin.sym} 320 -170 0 1 {name=l18 lab=f0_b}
C {devices/lab_pin.sym} 320 -230 0 1 {name=l19 lab=VDD}
C {devices/lab_pin.sym} 320 -200 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 300 -100 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -100 0 0 {name=l21 lab=f0}
C {devices/lab_pin.sym} 320 -130 0 1 {name=l22 lab=f0_b}
C {devices/lab_pin.sym} 320 -70 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 320 -100 0 1 {name=l24 lab=VSS}
T {f0: x1} 60 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -200 0 0 {name=M7 L=1.0 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -200 0 0 {name=l25 lab=f1_b}
C {devices/lab_pin.sym} 620 -170 0 1 {name=l26 lab=f1_p}
C {devices/lab_pin.sym} 620 -230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 620 -200 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 -100 0 0 {name=M8 L=0.3 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 -100 0 0 {name=l29 lab=in}
C {devices/lab_pin.sym} 620 -70 0 1 {name=l30 lab=out}
C {devices/lab_pin.sym} 620 -130 0 1 {name=l31 lab=f1_p}
C {devices/lab_pin.sym} 620 -100 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M9 L=0.3 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 0 0 0 {name=l33 lab=in}
C {devices/lab_pin.sym} 620 -30 0 1 {name=l34 lab=out}
C {devices/lab_pin.sym} 620 30 0 1 {name=l35 lab=f1_n}
C {devices/lab_pin.sym} 620 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=M10 L=1.5 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 580 100 0 0 {name=l37 lab=f1}
C {devices/lab_pin.sym} 620 70 0 1 {name=l38 lab=f1_n}
C {devices/lab_pin.sym} 620 130 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 620 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -200 0 0 {name=M11 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -200 0 0 {name=l41 lab=f1}
C {devices/lab_pin.sym} 820 -170 0 1 {name=l42 lab=f1_b}
C {devices/lab_pin.sym} 820 -230 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 820 -200 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -100 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -100 0 0 {name=l45 lab=f1}
C {devices/lab_pin.sym} 820 -130 0 1 {name=l46 lab=f1_b}
C {devices/lab_pin.sym} 820 -70 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 820 -100 0 1 {name=l48 lab=VSS}
T {f1: x2} 560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -200 0 0 {name=M13 L=1.0 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l49 lab=f2_b}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l50 lab=f2_p}
C {devices/lab_pin.sym} 1120 -230 0 1 {name=l51 lab=VDD}
C {devices/lab_pin.sym} 1120 -200 0 1 {name=l52 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1100 -100 0 0 {name=M14 L=0.3 W=0.42 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 -100 0 0 {name=l53 lab=in}
C {devices/lab_pin.sym} 1120 -70 0 1 {name=l54 lab=out}
C {devices/lab_pin.sym} 1120 -130 0 1 {name=l55 lab=f2_p}
C {devices/lab_pin.sym} 1120 -100 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1100 0 0 0 {name=M15 L=0.3 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l57 lab=in}
C {devices/lab_pin.sym} 1120 -30 0 1 {name=l58 lab=out}
C {devices/lab_pin.sym} 1120 30 0 1 {name=l59 lab=f2_n}
C {devices/lab_pin.sym} 1120 0 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 100 0 0 {name=M16 L=1.5 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l61 lab=f2}
C {devices/lab_pin.sym} 1120 70 0 1 {name=l62 lab=f2_n}
C {devices/lab_pin.sym} 1120 130 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 1120 100 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -200 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -200 0 0 {name=l65 lab=f2}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l66 lab=f2_b}
C {devices/lab_pin.sym} 1320 -230 0 1 {name=l67 lab=VDD}
C {devices/lab_pin.sym} 1320 -200 0 1 {name=l68 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l69 lab=f2}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l70 lab=f2_b}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l72 lab=VSS}
T {f2: x4} 1060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -200 0 0 {name=M19 L=1.0 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l73 lab=f3_b}
C {devices/lab_pin.sym} 1620 -170 0 1 {name=l74 lab=f3_p}
C {devices/lab_pin.sym} 1620 -230 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1620 -200 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1600 -100 0 0 {name=M20 L=0.3 W=0.42 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 -100 0 0 {name=l77 lab=in}
C {devices/lab_pin.sym} 1620 -70 0 1 {name=l78 lab=out}
C {devices/lab_pin.sym} 1620 -130 0 1 {name=l79 lab=f3_p}
C {devices/lab_pin.sym} 1620 -100 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M21 L=0.3 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l81 lab=in}
C {devices/lab_pin.sym} 1620 -30 0 1 {name=l82 lab=out}
C {devices/lab_pin.sym} 1620 30 0 1 {name=l83 lab=f3_n}
C {devices/lab_pin.sym} 1620 0 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1600 100 0 0 {name=M22 L=1.5 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1580 100 0 0 {name=l85 lab=f3}
C {devices/lab_pin.sym} 1620 70 0 1 {name=l86 lab=f3_n}
C {devices/lab_pin.sym} 1620 130 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1620 100 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1800 -200 0 0 {name=M23 L=0.15 W=0.84 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 -200 0 0 {name=l89 lab=f3}
C {devices/lab_pin.sym} 1820 -170 0 1 {name=l90 lab=f3_b}
C {devices/lab_pin.sym} 1820 -230 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1820 -200 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 -100 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=2 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1780 -100 0 0 {name=l93 lab=f3}
C {devices/lab_pin.sym} 1820 -130 0 1 {name=l94 lab=f3_b}
C {devices/lab_pin.sym} 1820 -70 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1820 -100 0 1 {name=l96 lab=VSS}
T {f3: x8} 1560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -200 0 0 {name=M25 L=1.0 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 -200 0 0 {name=l97 lab=f4_b}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l98 lab=f4_p}
C {devices/lab_pin.sym} 2120 -230 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 2120 -200 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2100 -100 0 0 {name=M26 L=0.3 W=0.42 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 -100 0 0 {name=l101 lab=in}
C {devices/lab_pin.sym} 2120 -70 0 1 {name=l102 lab=out}
C {devices/lab_pin.sym} 2120 -130 0 1 {name=l103 lab=f4_p}
C {devices/lab_pin.sym} 2120 -100 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=M27 L=0.3 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l105 lab=in}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l106 lab=out}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l107 lab=f4_n}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 100 0 0 {name=M28 L=1.5 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2080 100 0 0 {name=l109 lab=f4_e}
C {devices/lab_pin.sym} 2120 70 0 1 {name=l110 lab=f4_n}
C {devices/lab_pin.sym} 2120 130 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 -200 0 0 {name=M29 L=0.15 W=0.84 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 -200 0 0 {name=l113 lab=f4}
C {devices/lab_pin.sym} 2320 -170 0 1 {name=l114 lab=f4_b}
C {devices/lab_pin.sym} 2320 -230 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 2320 -200 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 -100 0 0 {name=M30 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 -100 0 0 {name=l117 lab=f4}
C {devices/lab_pin.sym} 2320 -130 0 1 {name=l118 lab=f4_b}
C {devices/lab_pin.sym} 2320 -70 0 1 {name=l119 lab=VSS}
C {devices/lab_pin.sym} 2320 -100 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2300 0 0 0 {name=M31 L=0.15 W=0.84 nf=1 mult=4 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 0 0 0 {name=l121 lab=f4_b}
C {devices/lab_pin.sym} 2320 30 0 1 {name=l122 lab=f4_e}
C {devices/lab_pin.sym} 2320 -30 0 1 {name=l123 lab=VDD}
C {devices/lab_pin.sym} 2320 0 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2300 100 0 0 {name=M32 L=0.15 W=0.42 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2280 100 0 0 {name=l125 lab=f4_b}
C {devices/lab_pin.sym} 2320 70 0 1 {name=l126 lab=f4_e}
C {devices/lab_pin.sym} 2320 130 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2320 100 0 1 {name=l128 lab=VSS}
T {local nmos enable drive} 2360 60 0 0 0.2 0.2 {}
T {f4: x16} 2060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -200 0 0 {name=M33 L=1.0 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 -200 0 0 {name=l129 lab=f5_b}
C {devices/lab_pin.sym} 2620 -170 0 1 {name=l130 lab=f5_p}
C {devices/lab_pin.sym} 2620 -230 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 2620 -200 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2600 -100 0 0 {name=M34 L=0.3 W=0.42 nf=1 mult=32 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 -100 0 0 {name=l133 lab=in}
C {devices/lab_pin.sym} 2620 -70 0 1 {name=l134 lab=out}
C {devices/lab_pin.sym} 2620 -130 0 1 {name=l135 lab=f5_p}
C {devices/lab_pin.sym} 2620 -100 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2600 0 0 0 {name=M35 L=0.3 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 0 0 0 {name=l137 lab=in}
C {devices/lab_pin.sym} 2620 -30 0 1 {name=l138 lab=out}
C {devices/lab_pin.sym} 2620 30 0 1 {name=l139 lab=f5_n}
C {devices/lab_pin.sym} 2620 0 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2600 100 0 0 {name=M36 L=1.5 W=0.42 nf=1 mult=32 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2580 100 0 0 {name=l141 lab=f5_e}
C {devices/lab_pin.sym} 2620 70 0 1 {name=l142 lab=f5_n}
C {devices/lab_pin.sym} 2620 130 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2620 100 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 -200 0 0 {name=M37 L=0.15 W=0.84 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 -200 0 0 {name=l145 lab=f5}
C {devices/lab_pin.sym} 2820 -170 0 1 {name=l146 lab=f5_b}
C {devices/lab_pin.sym} 2820 -230 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 2820 -200 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 -100 0 0 {name=M38 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 -100 0 0 {name=l149 lab=f5}
C {devices/lab_pin.sym} 2820 -130 0 1 {name=l150 lab=f5_b}
C {devices/lab_pin.sym} 2820 -70 0 1 {name=l151 lab=VSS}
C {devices/lab_pin.sym} 2820 -100 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=M39 L=0.15 W=0.84 nf=1 mult=8 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 0 0 0 {name=l153 lab=f5_b}
C {devices/lab_pin.sym} 2820 30 0 1 {name=l154 lab=f5_e}
C {devices/lab_pin.sym} 2820 -30 0 1 {name=l155 lab=VDD}
C {devices/lab_pin.sym} 2820 0 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 100 0 0 {name=M40 L=0.15 W=0.42 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 2780 100 0 0 {name=l157 lab=f5_b}
C {devices/lab_pin.sym} 2820 70 0 1 {name=l158 lab=f5_e}
C {devices/lab_pin.sym} 2820 130 0 1 {name=l159 lab=VSS}
C {devices/lab_pin.sym} 2820 100 0 1 {name=l160 lab=VSS}
T {local nmos enable drive} 2860 60 0 0 0.2 0.2 {}
T {f5: x32} 2560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -200 0 0 {name=M41 L=1.0 W=0.42 nf=1 mult=64 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3080 -200 0 0 {name=l161 lab=f6_b}
C {devices/lab_pin.sym} 3120 -170 0 1 {name=l162 lab=f6_p}
C {devices/lab_pin.sym} 3120 -230 0 1 {name=l163 lab=VDD}
C {devices/lab_pin.sym} 3120 -200 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3100 -100 0 0 {name=M42 L=0.3 W=0.42 nf=1 mult=64 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3080 -100 0 0 {name=l165 lab=in}
C {devices/lab_pin.sym} 3120 -70 0 1 {name=l166 lab=out}
C {devices/lab_pin.sym} 3120 -130 0 1 {name=l167 lab=f6_p}
C {devices/lab_pin.sym} 3120 -100 0 1 {name=l168 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3100 0 0 0 {name=M43 L=0.3 W=0.42 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3080 0 0 0 {name=l169 lab=in}
C {devices/lab_pin.sym} 3120 -30 0 1 {name=l170 lab=out}
C {devices/lab_pin.sym} 3120 30 0 1 {name=l171 lab=f6_n}
C {devices/lab_pin.sym} 3120 0 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3100 100 0 0 {name=M44 L=1.5 W=0.42 nf=1 mult=64 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3080 100 0 0 {name=l173 lab=f6_e}
C {devices/lab_pin.sym} 3120 70 0 1 {name=l174 lab=f6_n}
C {devices/lab_pin.sym} 3120 130 0 1 {name=l175 lab=VSS}
C {devices/lab_pin.sym} 3120 100 0 1 {name=l176 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 -200 0 0 {name=M45 L=0.15 W=0.84 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3280 -200 0 0 {name=l177 lab=f6}
C {devices/lab_pin.sym} 3320 -170 0 1 {name=l178 lab=f6_b}
C {devices/lab_pin.sym} 3320 -230 0 1 {name=l179 lab=VDD}
C {devices/lab_pin.sym} 3320 -200 0 1 {name=l180 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 -100 0 0 {name=M46 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3280 -100 0 0 {name=l181 lab=f6}
C {devices/lab_pin.sym} 3320 -130 0 1 {name=l182 lab=f6_b}
C {devices/lab_pin.sym} 3320 -70 0 1 {name=l183 lab=VSS}
C {devices/lab_pin.sym} 3320 -100 0 1 {name=l184 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3300 0 0 0 {name=M47 L=0.15 W=0.84 nf=1 mult=16 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3280 0 0 0 {name=l185 lab=f6_b}
C {devices/lab_pin.sym} 3320 30 0 1 {name=l186 lab=f6_e}
C {devices/lab_pin.sym} 3320 -30 0 1 {name=l187 lab=VDD}
C {devices/lab_pin.sym} 3320 0 0 1 {name=l188 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3300 100 0 0 {name=M48 L=0.15 W=0.42 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3280 100 0 0 {name=l189 lab=f6_b}
C {devices/lab_pin.sym} 3320 70 0 1 {name=l190 lab=f6_e}
C {devices/lab_pin.sym} 3320 130 0 1 {name=l191 lab=VSS}
C {devices/lab_pin.sym} 3320 100 0 1 {name=l192 lab=VSS}
T {local nmos enable drive} 3360 60 0 0 0.2 0.2 {}
T {f6: x64} 3060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -200 0 0 {name=M49 L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 -200 0 0 {name=l193 lab=d0_b}
C {devices/lab_pin.sym} 3620 -170 0 1 {name=l194 lab=d0_p}
C {devices/lab_pin.sym} 3620 -230 0 1 {name=l195 lab=VDD}
C {devices/lab_pin.sym} 3620 -200 0 1 {name=l196 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3600 -100 0 0 {name=M50 L=0.45 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3580 -100 0 0 {name=l197 lab=in}
C {devices/lab_pin.sym} 3620 -70 0 1 {name=l198 lab=out}
C {devices/lab_pin.sym} 3620 -130 0 1 {name=l199 lab=d0_p}
C {devices/lab_pin.sym} 3620 -100 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 3800 -200 0 0 {name=M53 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3780 -200 0 0 {name=l209 lab=d0}
C {devices/lab_pin.sym} 3820 -170 0 1 {name=l210 lab=d0_b}
C {devices/lab_pin.sym} 3820 -230 0 1 {name=l211 lab=VDD}
C {devices/lab_pin.sym} 3820 -200 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 3800 -100 0 0 {name=M54 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 3780 -100 0 0 {name=l213 lab=d0}
C {devices/lab_pin.sym} 3820 -130 0 1 {name=l214 lab=d0_b}
C {devices/lab_pin.sym} 3820 -70 0 1 {name=l215 lab=VSS}
C {devices/lab_pin.sym} 3820 -100 0 1 {name=l216 lab=VSS}
T {d0: quarter LSB, pull-up half only, input L 0.45} 3560 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -200 0 0 {name=M55 L=1.0 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4080 -200 0 0 {name=l217 lab=d1_b}
C {devices/lab_pin.sym} 4120 -170 0 1 {name=l218 lab=d1_p}
C {devices/lab_pin.sym} 4120 -230 0 1 {name=l219 lab=VDD}
C {devices/lab_pin.sym} 4120 -200 0 1 {name=l220 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4100 -100 0 0 {name=M56 L=0.45 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4080 -100 0 0 {name=l221 lab=in}
C {devices/lab_pin.sym} 4120 -70 0 1 {name=l222 lab=out}
C {devices/lab_pin.sym} 4120 -130 0 1 {name=l223 lab=d1_p}
C {devices/lab_pin.sym} 4120 -100 0 1 {name=l224 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4300 -200 0 0 {name=M59 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4280 -200 0 0 {name=l233 lab=d1}
C {devices/lab_pin.sym} 4320 -170 0 1 {name=l234 lab=d1_b}
C {devices/lab_pin.sym} 4320 -230 0 1 {name=l235 lab=VDD}
C {devices/lab_pin.sym} 4320 -200 0 1 {name=l236 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4300 -100 0 0 {name=M60 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4280 -100 0 0 {name=l237 lab=d1}
C {devices/lab_pin.sym} 4320 -130 0 1 {name=l238 lab=d1_b}
C {devices/lab_pin.sym} 4320 -70 0 1 {name=l239 lab=VSS}
C {devices/lab_pin.sym} 4320 -100 0 1 {name=l240 lab=VSS}
T {d1: quarter LSB, as d0} 4060 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -200 0 0 {name=M61 L=1.0 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4580 -200 0 0 {name=l301 lab=d2_b}
C {devices/lab_pin.sym} 4620 -170 0 1 {name=l302 lab=d2_p}
C {devices/lab_pin.sym} 4620 -230 0 1 {name=l303 lab=VDD}
C {devices/lab_pin.sym} 4620 -200 0 1 {name=l304 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4600 -100 0 0 {name=M62 L=0.45 W=0.42 nf=1 mult=2 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4580 -100 0 0 {name=l305 lab=in}
C {devices/lab_pin.sym} 4620 -70 0 1 {name=l306 lab=out}
C {devices/lab_pin.sym} 4620 -130 0 1 {name=l307 lab=d2_p}
C {devices/lab_pin.sym} 4620 -100 0 1 {name=l308 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 4800 -200 0 0 {name=M65 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4780 -200 0 0 {name=l309 lab=d2}
C {devices/lab_pin.sym} 4820 -170 0 1 {name=l310 lab=d2_b}
C {devices/lab_pin.sym} 4820 -230 0 1 {name=l311 lab=VDD}
C {devices/lab_pin.sym} 4820 -200 0 1 {name=l312 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 4800 -100 0 0 {name=M66 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 4780 -100 0 0 {name=l313 lab=d2}
C {devices/lab_pin.sym} 4820 -130 0 1 {name=l314 lab=d2_b}
C {devices/lab_pin.sym} 4820 -70 0 1 {name=l315 lab=VSS}
C {devices/lab_pin.sym} 4820 -100 0 1 {name=l316 lab=VSS}
T {d2: half LSB, two of the d0 unit (mult 2), so that it matches d0 + d1 over PVT} 4560 160 0 0 0.2 0.2 {}
T {dither units are the pull-up half of a tristate: longer enables do not shrink a whole unit (2x L gave 0.89 LSB, 4x L 0.97)} 3560 200 0 0 0.2 0.2 {}
T {because the long channel stores charge on the inner node; the pull-up half with L 0.45 gives 0.25..0.30 LSB over corners} 3560 230 0 0 0.2 0.2 {}
T {(tt, ss 125 C, ff -40 C); a quarter toggles alone in the sigma-delta, so its size sets the idle tone (doc/blocks/dco.md)} 3560 260 0 0 0.2 0.2 {}
T {unit: 0.42/0.3 input pair, long enable devices at the rails set one LSB} 100 -320 0 0 0.2 0.2 {}
T {enable inverters at weight/4; f4..f6 buffer their own nmos enables so all bits switch together} 100 -290 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 5200 10 0 0 {name=C1 gnd=VSS value=2f m=1}
C {devices/lab_pin.sym} 5200 0 0 0 {name=l265 lab=out}
T {route to the stage output, ~20 um} 5220 20 0 0 0.2 0.2 {}
