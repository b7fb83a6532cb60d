v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -200 0 0 0 {name=p1 lab=q2}
C {devices/ipin.sym} -200 40 0 0 {name=p2 lab=q3}
C {devices/ipin.sym} -200 80 0 0 {name=p3 lab=q3b}
C {devices/ipin.sym} -200 120 0 0 {name=p4 lab=div}
C {devices/ipin.sym} -200 160 0 0 {name=p5 lab=p0}
C {devices/ipin.sym} -200 200 0 0 {name=p6 lab=p1}
C {devices/ipin.sym} -200 240 0 0 {name=p7 lab=s0}
C {devices/ipin.sym} -200 280 0 0 {name=p8 lab=s1}
C {devices/ipin.sym} -200 320 0 0 {name=p9 lab=rst}
C {devices/opin.sym} 1900 0 0 0 {name=p10 lab=d1}
C {devices/opin.sym} 1900 40 0 0 {name=p11 lab=ddiv}
C {devices/opin.sym} 1900 80 0 0 {name=p12 lab=mc}
C {devices/iopin.sym} -200 -120 0 0 {name=p13 lab=VDD}
C {devices/iopin.sym} -200 440 0 0 {name=p14 lab=VSS}
T {j1 next state: P = 4, 5, 6 from p1 p0} 0 -560 0 0 0.2 0.2 {}
T {four-high pull-up: W=1} 0 -530 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 -450 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -450 0 0 {name=l1 lab=rst}
C {devices/lab_pin.sym} 120 -420 0 1 {name=l2 lab=u1}
C {devices/lab_pin.sym} 120 -480 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 120 -450 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -350 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -350 0 0 {name=l5 lab=q2}
C {devices/lab_pin.sym} 120 -320 0 1 {name=l6 lab=u2}
C {devices/lab_pin.sym} 120 -380 0 1 {name=l7 lab=u1}
C {devices/lab_pin.sym} 120 -350 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -250 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -250 0 0 {name=l9 lab=q3}
C {devices/lab_pin.sym} 120 -220 0 1 {name=l10 lab=u3}
C {devices/lab_pin.sym} 120 -280 0 1 {name=l11 lab=u2}
C {devices/lab_pin.sym} 120 -250 0 1 {name=l12 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 -150 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 -150 0 0 {name=l13 lab=div}
C {devices/lab_pin.sym} 120 -120 0 1 {name=l14 lab=d1}
C {devices/lab_pin.sym} 120 -180 0 1 {name=l15 lab=u3}
C {devices/lab_pin.sym} 120 -150 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -250 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -250 0 0 {name=l17 lab=p1}
C {devices/lab_pin.sym} 320 -220 0 1 {name=l18 lab=u4}
C {devices/lab_pin.sym} 320 -280 0 1 {name=l19 lab=u2}
C {devices/lab_pin.sym} 320 -250 0 1 {name=l20 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 -150 0 0 {name=l21 lab=q3}
C {devices/lab_pin.sym} 320 -120 0 1 {name=l22 lab=d1}
C {devices/lab_pin.sym} 320 -180 0 1 {name=l23 lab=u4}
C {devices/lab_pin.sym} 320 -150 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 450 -150 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 430 -150 0 0 {name=l25 lab=p0}
C {devices/lab_pin.sym} 470 -120 0 1 {name=l26 lab=d1}
C {devices/lab_pin.sym} 470 -180 0 1 {name=l27 lab=u4}
C {devices/lab_pin.sym} 470 -150 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 100 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 100 0 0 {name=l29 lab=rst}
C {devices/lab_pin.sym} 120 70 0 1 {name=l30 lab=d1}
C {devices/lab_pin.sym} 120 130 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 120 100 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 100 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 230 100 0 0 {name=l33 lab=q2}
C {devices/lab_pin.sym} 270 70 0 1 {name=l34 lab=d1}
C {devices/lab_pin.sym} 270 130 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 270 100 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 100 0 0 {name=M10 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 100 0 0 {name=l37 lab=q3}
C {devices/lab_pin.sym} 420 70 0 1 {name=l38 lab=d1}
C {devices/lab_pin.sym} 420 130 0 1 {name=l39 lab=w1}
C {devices/lab_pin.sym} 420 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 100 0 0 {name=M11 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 530 100 0 0 {name=l41 lab=div}
C {devices/lab_pin.sym} 570 70 0 1 {name=l42 lab=d1}
C {devices/lab_pin.sym} 570 130 0 1 {name=l43 lab=w1}
C {devices/lab_pin.sym} 570 100 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=M12 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 380 200 0 0 {name=l45 lab=p1}
C {devices/lab_pin.sym} 420 170 0 1 {name=l46 lab=w1}
C {devices/lab_pin.sym} 420 230 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 420 200 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 200 0 0 {name=M13 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 530 200 0 0 {name=l49 lab=q3}
C {devices/lab_pin.sym} 570 170 0 1 {name=l50 lab=w1}
C {devices/lab_pin.sym} 570 230 0 1 {name=l51 lab=w2}
C {devices/lab_pin.sym} 570 200 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 550 300 0 0 {name=M14 L=0.15 W=0.65 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 530 300 0 0 {name=l53 lab=p0}
C {devices/lab_pin.sym} 570 270 0 1 {name=l54 lab=w2}
C {devices/lab_pin.sym} 570 330 0 1 {name=l55 lab=VSS}
C {devices/lab_pin.sym} 570 300 0 1 {name=l56 lab=VSS}
T {three-high pull-down: W=0.65} 100 370 0 0 0.2 0.2 {}
T {single: W=0.42} 60 160 0 0 0.2 0.2 {}
T {div decode: j2=0, j3=1} 700 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 -450 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -450 0 0 {name=l57 lab=q2}
C {devices/lab_pin.sym} 820 -420 0 1 {name=l58 lab=u5}
C {devices/lab_pin.sym} 820 -480 0 1 {name=l59 lab=VDD}
C {devices/lab_pin.sym} 820 -450 0 1 {name=l60 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -350 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 -350 0 0 {name=l61 lab=q3b}
C {devices/lab_pin.sym} 820 -320 0 1 {name=l62 lab=ddiv}
C {devices/lab_pin.sym} 820 -380 0 1 {name=l63 lab=u5}
C {devices/lab_pin.sym} 820 -350 0 1 {name=l64 lab=VDD}
T {NOR: min devices} 760 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 100 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 780 100 0 0 {name=l65 lab=q2}
C {devices/lab_pin.sym} 820 70 0 1 {name=l66 lab=ddiv}
C {devices/lab_pin.sym} 820 130 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 820 100 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 950 100 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 930 100 0 0 {name=l69 lab=q3b}
C {devices/lab_pin.sym} 970 70 0 1 {name=l70 lab=ddiv}
C {devices/lab_pin.sym} 970 130 0 1 {name=l71 lab=VSS}
C {devices/lab_pin.sym} 970 100 0 1 {name=l72 lab=VSS}
T {mc: j2 on s1 (two states), div on s0} 1100 -560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -450 0 0 {name=M19 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -450 0 0 {name=l73 lab=s1}
C {devices/lab_pin.sym} 1220 -420 0 1 {name=l74 lab=u6}
C {devices/lab_pin.sym} 1220 -480 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1220 -450 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -450 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1330 -450 0 0 {name=l77 lab=q2}
C {devices/lab_pin.sym} 1370 -420 0 1 {name=l78 lab=u6}
C {devices/lab_pin.sym} 1370 -480 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1370 -450 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 -350 0 0 {name=M21 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 -350 0 0 {name=l81 lab=s0}
C {devices/lab_pin.sym} 1220 -320 0 1 {name=l82 lab=mcb}
C {devices/lab_pin.sym} 1220 -380 0 1 {name=l83 lab=u6}
C {devices/lab_pin.sym} 1220 -350 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1350 -350 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1330 -350 0 0 {name=l85 lab=div}
C {devices/lab_pin.sym} 1370 -320 0 1 {name=l86 lab=mcb}
C {devices/lab_pin.sym} 1370 -380 0 1 {name=l87 lab=u6}
C {devices/lab_pin.sym} 1370 -350 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1200 100 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 100 0 0 {name=l89 lab=s1}
C {devices/lab_pin.sym} 1220 70 0 1 {name=l90 lab=mcb}
C {devices/lab_pin.sym} 1220 130 0 1 {name=l91 lab=w3}
C {devices/lab_pin.sym} 1220 100 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1180 200 0 0 {name=l93 lab=q2}
C {devices/lab_pin.sym} 1220 170 0 1 {name=l94 lab=w3}
C {devices/lab_pin.sym} 1220 230 0 1 {name=l95 lab=VSS}
C {devices/lab_pin.sym} 1220 200 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 100 0 0 {name=M25 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1330 100 0 0 {name=l97 lab=s0}
C {devices/lab_pin.sym} 1370 70 0 1 {name=l98 lab=mcb}
C {devices/lab_pin.sym} 1370 130 0 1 {name=l99 lab=w4}
C {devices/lab_pin.sym} 1370 100 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1350 200 0 0 {name=M26 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1330 200 0 0 {name=l101 lab=div}
C {devices/lab_pin.sym} 1370 170 0 1 {name=l102 lab=w4}
C {devices/lab_pin.sym} 1370 230 0 1 {name=l103 lab=VSS}
C {devices/lab_pin.sym} 1370 200 0 1 {name=l104 lab=VSS}
T {two-high: W=0.42, 0.5 ns slack} 1160 270 0 0 0.2 0.2 {}
T {mc driver: prescaler input} 1500 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -150 0 0 {name=M27 L=0.15 W=1.2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1630 -150 0 0 {name=l105 lab=mcb}
C {devices/lab_pin.sym} 1670 -120 0 1 {name=l106 lab=mc}
C {devices/lab_pin.sym} 1670 -180 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1670 -150 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1650 0 0 0 {name=M28 L=0.15 W=0.6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1630 0 0 0 {name=l109 lab=mcb}
C {devices/lab_pin.sym} 1670 -30 0 1 {name=l110 lab=mc}
C {devices/lab_pin.sym} 1670 30 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1670 0 0 1 {name=l112 lab=VSS}
C {devices/parax_cap.sym} 1900 210 0 0 {name=C1 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 1900 200 0 0 {name=l113 lab=d1}
C {devices/parax_cap.sym} 2000 210 0 0 {name=C2 gnd=VSS value=1f m=1}
C {devices/lab_pin.sym} 2000 200 0 0 {name=l114 lab=ddiv}
C {devices/parax_cap.sym} 2100 210 0 0 {name=C3 gnd=VSS value=4f m=1}
C {devices/lab_pin.sym} 2100 200 0 0 {name=l115 lab=mc}
T {d1, ddiv: short hops to the flops} 1900 260 0 0 0.2 0.2 {}
T {mc: ~40 um to the prescaler} 1900 290 0 0 0.2 0.2 {}
