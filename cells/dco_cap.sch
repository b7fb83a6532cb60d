v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -240 0 0 {name=p0 lab=VDD}
C {devices/iopin.sym} -200 -200 0 0 {name=p1 lab=VSS}
C {devices/iopin.sym} -200 -160 0 0 {name=p2 lab=node}
C {devices/ipin.sym} -200 -120 0 0 {name=p3 lab=bt0}
C {devices/ipin.sym} -200 -80 0 0 {name=p4 lab=bt1}
C {devices/ipin.sym} -200 -40 0 0 {name=p5 lab=bt2}
C {devices/ipin.sym} -200 0 0 0 {name=p6 lab=bt3}
C {devices/ipin.sym} -200 40 0 0 {name=p7 lab=bt4}
C {devices/ipin.sym} -200 80 0 0 {name=p8 lab=bt5}
C {devices/ipin.sym} -200 120 0 0 {name=p9 lab=bt6}
C {devices/ipin.sym} -200 160 0 0 {name=p10 lab=bm0}
C {devices/ipin.sym} -200 200 0 0 {name=p11 lab=bm1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 -100 0 0 {name=C1 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 -130 0 1 {name=l1 lab=node}
C {devices/lab_pin.sym} 100 -70 0 1 {name=l2 lab=b_bt0}
C {sky130_fd_pr/nfet_01v8.sym} 80 0 0 0 {name=M1 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 60 0 0 0 {name=l3 lab=bt0}
C {devices/lab_pin.sym} 100 -30 0 1 {name=l4 lab=b_bt0}
C {devices/lab_pin.sym} 100 30 0 1 {name=l5 lab=VSS}
C {devices/lab_pin.sym} 100 0 0 1 {name=l6 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -100 0 0 {name=C2 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 300 -130 0 1 {name=l7 lab=node}
C {devices/lab_pin.sym} 300 -70 0 1 {name=l8 lab=b_bt1}
C {sky130_fd_pr/nfet_01v8.sym} 280 0 0 0 {name=M2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 260 0 0 0 {name=l9 lab=bt1}
C {devices/lab_pin.sym} 300 -30 0 1 {name=l10 lab=b_bt1}
C {devices/lab_pin.sym} 300 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 300 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 500 -100 0 0 {name=C3 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 500 -130 0 1 {name=l13 lab=node}
C {devices/lab_pin.sym} 500 -70 0 1 {name=l14 lab=b_bt2}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 460 0 0 0 {name=l15 lab=bt2}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l16 lab=b_bt2}
C {devices/lab_pin.sym} 500 30 0 1 {name=l17 lab=VSS}
C {devices/lab_pin.sym} 500 0 0 1 {name=l18 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -100 0 0 {name=C4 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 -130 0 1 {name=l19 lab=node}
C {devices/lab_pin.sym} 700 -70 0 1 {name=l20 lab=b_bt3}
C {sky130_fd_pr/nfet_01v8.sym} 680 0 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 660 0 0 0 {name=l21 lab=bt3}
C {devices/lab_pin.sym} 700 -30 0 1 {name=l22 lab=b_bt3}
C {devices/lab_pin.sym} 700 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 700 0 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -100 0 0 {name=C5 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 900 -130 0 1 {name=l25 lab=node}
C {devices/lab_pin.sym} 900 -70 0 1 {name=l26 lab=b_bt4}
C {sky130_fd_pr/nfet_01v8.sym} 880 0 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 860 0 0 0 {name=l27 lab=bt4}
C {devices/lab_pin.sym} 900 -30 0 1 {name=l28 lab=b_bt4}
C {devices/lab_pin.sym} 900 30 0 1 {name=l29 lab=VSS}
C {devices/lab_pin.sym} 900 0 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 -100 0 0 {name=C6 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1100 -130 0 1 {name=l31 lab=node}
C {devices/lab_pin.sym} 1100 -70 0 1 {name=l32 lab=b_bt5}
C {sky130_fd_pr/nfet_01v8.sym} 1080 0 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1060 0 0 0 {name=l33 lab=bt5}
C {devices/lab_pin.sym} 1100 -30 0 1 {name=l34 lab=b_bt5}
C {devices/lab_pin.sym} 1100 30 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 1100 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -100 0 0 {name=C7 model=cap_mim_m3_1 W=3.3 L=3.3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -130 0 1 {name=l37 lab=node}
C {devices/lab_pin.sym} 1300 -70 0 1 {name=l38 lab=b_bt6}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l39 lab=bt6}
C {devices/lab_pin.sym} 1300 -30 0 1 {name=l40 lab=b_bt6}
C {devices/lab_pin.sym} 1300 30 0 1 {name=l41 lab=VSS}
C {devices/lab_pin.sym} 1300 0 0 1 {name=l42 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1500 -100 0 0 {name=C8 model=cap_mim_m3_1 W=3.3 L=3.3 MF=8 spiceprefix=X}
C {devices/lab_pin.sym} 1500 -130 0 1 {name=l43 lab=node}
C {devices/lab_pin.sym} 1500 -70 0 1 {name=l44 lab=b_bm0}
C {sky130_fd_pr/nfet_01v8.sym} 1480 0 0 0 {name=M8 L=0.15 W=1 nf=1 mult=8 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1460 0 0 0 {name=l45 lab=bm0}
C {devices/lab_pin.sym} 1500 -30 0 1 {name=l46 lab=b_bm0}
C {devices/lab_pin.sym} 1500 30 0 1 {name=l47 lab=VSS}
C {devices/lab_pin.sym} 1500 0 0 1 {name=l48 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 -100 0 0 {name=C9 model=cap_mim_m3_1 W=3.3 L=3.3 MF=16 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -130 0 1 {name=l49 lab=node}
C {devices/lab_pin.sym} 1700 -70 0 1 {name=l50 lab=b_bm1}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=M9 L=0.15 W=1 nf=1 mult=16 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1660 0 0 0 {name=l51 lab=bm1}
C {devices/lab_pin.sym} 1700 -30 0 1 {name=l52 lab=b_bm1}
C {devices/lab_pin.sym} 1700 30 0 1 {name=l53 lab=VSS}
C {devices/lab_pin.sym} 1700 0 0 1 {name=l54 lab=VSS}
T {unit 3.3x3.3 um, about 24 fF: 31 units span 2.3x in node C} 100 -200 0 0 0.2 0.2 {}
T {switch 1/0.15: RC 9 ps against low off-state junction} 100 -170 0 0 0.2 0.2 {}
T {bm0 x8, bm1 x16 as single devices} 1300 -170 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1900 70 0 0 {name=C10 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 1900 60 0 0 {name=l55 lab=node}
T {bank route to the ring node, ~30 um} 1920 80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 180 100 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 160 100 0 0 {name=lp0g lab=bt0}
C {devices/lab_pin.sym} 200 130 0 1 {name=lp0d lab=b_bt0}
C {devices/lab_pin.sym} 200 70 0 1 {name=lp0s lab=node}
C {devices/lab_pin.sym} 200 100 0 1 {name=lp0b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 380 100 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 360 100 0 0 {name=lp1g lab=bt1}
C {devices/lab_pin.sym} 400 130 0 1 {name=lp1d lab=b_bt1}
C {devices/lab_pin.sym} 400 70 0 1 {name=lp1s lab=node}
C {devices/lab_pin.sym} 400 100 0 1 {name=lp1b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 580 100 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 560 100 0 0 {name=lp2g lab=bt2}
C {devices/lab_pin.sym} 600 130 0 1 {name=lp2d lab=b_bt2}
C {devices/lab_pin.sym} 600 70 0 1 {name=lp2s lab=node}
C {devices/lab_pin.sym} 600 100 0 1 {name=lp2b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 780 100 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 760 100 0 0 {name=lp3g lab=bt3}
C {devices/lab_pin.sym} 800 130 0 1 {name=lp3d lab=b_bt3}
C {devices/lab_pin.sym} 800 70 0 1 {name=lp3s lab=node}
C {devices/lab_pin.sym} 800 100 0 1 {name=lp3b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 980 100 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 960 100 0 0 {name=lp4g lab=bt4}
C {devices/lab_pin.sym} 1000 130 0 1 {name=lp4d lab=b_bt4}
C {devices/lab_pin.sym} 1000 70 0 1 {name=lp4s lab=node}
C {devices/lab_pin.sym} 1000 100 0 1 {name=lp4b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1180 100 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1160 100 0 0 {name=lp5g lab=bt5}
C {devices/lab_pin.sym} 1200 130 0 1 {name=lp5d lab=b_bt5}
C {devices/lab_pin.sym} 1200 70 0 1 {name=lp5s lab=node}
C {devices/lab_pin.sym} 1200 100 0 1 {name=lp5b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1380 100 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1360 100 0 0 {name=lp6g lab=bt6}
C {devices/lab_pin.sym} 1400 130 0 1 {name=lp6d lab=b_bt6}
C {devices/lab_pin.sym} 1400 70 0 1 {name=lp6s lab=node}
C {devices/lab_pin.sym} 1400 100 0 1 {name=lp6b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1580 100 0 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1560 100 0 0 {name=lp7g lab=bm0}
C {devices/lab_pin.sym} 1600 130 0 1 {name=lp7d lab=b_bm0}
C {devices/lab_pin.sym} 1600 70 0 1 {name=lp7s lab=node}
C {devices/lab_pin.sym} 1600 100 0 1 {name=lp7b lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1780 100 0 0 {name=MP9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1760 100 0 0 {name=lp8g lab=bm1}
C {devices/lab_pin.sym} 1800 130 0 1 {name=lp8d lab=b_bm1}
C {devices/lab_pin.sym} 1800 70 0 1 {name=lp8s lab=node}
C {devices/lab_pin.sym} 1800 100 0 1 {name=lp8b lab=VDD}
T {off units: plate tied to the node, so no floating plate drifts for microseconds after a band change} 100 160 0 0 0.2 0.2 {}
T {minimum PMOS: only holds the DC level} 100 190 0 0 0.2 0.2 {}
