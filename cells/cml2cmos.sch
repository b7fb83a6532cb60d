v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -300 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -260 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -220 0 0 {name=p3 lab=inp}
C {devices/ipin.sym} -400 -180 0 0 {name=p4 lab=inn}
C {devices/ipin.sym} -400 -140 0 0 {name=p5 lab=nbias}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=pclk}
C {devices/ipin.sym} -400 -60 0 0 {name=p7 lab=mc}
C {devices/opin.sym} -400 -20 0 0 {name=p8 lab=mcp}
C {devices/opin.sym} -400 20 0 0 {name=p9 lab=mcn}
C {devices/ipin.sym} -400 60 0 0 {name=p10 lab=load_sel}
C {devices/opin.sym} -400 100 0 0 {name=p11 lab=load_sel_b}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP1 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -170 0 1 {name=l1 lab=dm}
C {devices/lab_pin.sym} 20 -230 0 1 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -20 -200 0 0 {name=l3 lab=dm}
C {devices/lab_pin.sym} 20 -200 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=MP2 L=0.15 W=6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -170 0 1 {name=l5 lab=o1}
C {devices/lab_pin.sym} 220 -230 0 1 {name=l6 lab=VDD}
C {devices/lab_pin.sym} 180 -200 0 0 {name=l7 lab=dm}
C {devices/lab_pin.sym} 220 -200 0 1 {name=l8 lab=VDD}
T {wide: keeps pair out of triode} -20 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l9 lab=o1}
C {devices/lab_pin.sym} 220 30 0 1 {name=l10 lab=cs}
C {devices/lab_pin.sym} 180 0 0 0 {name=l11 lab=inp}
C {devices/lab_pin.sym} 220 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l13 lab=dm}
C {devices/lab_pin.sym} 20 30 0 1 {name=l14 lab=cs}
C {devices/lab_pin.sym} -20 0 0 0 {name=l15 lab=inn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 150 0 0 {name=MT L=1 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 120 120 0 1 {name=l17 lab=cs}
C {devices/lab_pin.sym} 120 180 0 1 {name=l18 lab=VSS}
C {devices/lab_pin.sym} 80 150 0 0 {name=l19 lab=nbias}
C {devices/lab_pin.sym} 120 150 0 1 {name=l20 lab=VSS}
T {80 uA} 140 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -100 0 0 {name=MP3 L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -70 0 1 {name=l21 lab=pclk}
C {devices/lab_pin.sym} 420 -130 0 1 {name=l22 lab=VDD}
C {devices/lab_pin.sym} 380 -100 0 0 {name=l23 lab=o1}
C {devices/lab_pin.sym} 420 -100 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=MN3 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 -30 0 1 {name=l25 lab=pclk}
C {devices/lab_pin.sym} 420 30 0 1 {name=l26 lab=VSS}
C {devices/lab_pin.sym} 380 0 0 0 {name=l27 lab=o1}
C {devices/lab_pin.sym} 420 0 0 1 {name=l28 lab=VSS}
T {trip ~1.2 V: o1 sits 0.5..1.8 V} 440 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -100 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l29 lab=mcb}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l30 lab=VDD}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l31 lab=mc}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l33 lab=mcb}
C {devices/lab_pin.sym} 720 30 0 1 {name=l34 lab=VSS}
C {devices/lab_pin.sym} 680 0 0 0 {name=l35 lab=mc}
C {devices/lab_pin.sym} 720 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 900 -250 0 0 {name=RC1 W=0.69 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 900 -280 0 1 {name=l37 lab=VDD}
C {devices/lab_pin.sym} 900 -220 0 1 {name=l38 lab=mcn}
C {devices/lab_pin.sym} 880 -250 0 0 {name=l39 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1060 -250 0 0 {name=RC2 W=0.69 L=8 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1060 -280 0 1 {name=l40 lab=VDD}
C {devices/lab_pin.sym} 1060 -220 0 1 {name=l41 lab=mcp}
C {devices/lab_pin.sym} 1040 -250 0 0 {name=l42 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=MN6 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 -30 0 1 {name=l43 lab=mcn}
C {devices/lab_pin.sym} 920 30 0 1 {name=l44 lab=mt}
C {devices/lab_pin.sym} 880 0 0 0 {name=l45 lab=mc}
C {devices/lab_pin.sym} 920 0 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1060 0 0 0 {name=MN7 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1080 -30 0 1 {name=l47 lab=mcp}
C {devices/lab_pin.sym} 1080 30 0 1 {name=l48 lab=mt}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l49 lab=mcb}
C {devices/lab_pin.sym} 1080 0 0 1 {name=l50 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 980 150 0 0 {name=MT2 L=1 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1000 120 0 1 {name=l51 lab=mt}
C {devices/lab_pin.sym} 1000 180 0 1 {name=l52 lab=VSS}
C {devices/lab_pin.sym} 960 150 0 0 {name=l53 lab=nbias}
C {devices/lab_pin.sym} 1000 150 0 1 {name=l54 lab=VSS}
T {full-swing mc kicked the held master: 0.35 V CML instead} 880 -330 0 0 0.2 0.2 {}
T {80 uA into 4.3k} 1020 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -100 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -70 0 1 {name=l55 lab=load_sel_b}
C {devices/lab_pin.sym} 1320 -130 0 1 {name=l56 lab=VDD}
C {devices/lab_pin.sym} 1280 -100 0 0 {name=l57 lab=load_sel}
C {devices/lab_pin.sym} 1320 -100 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1300 0 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 -30 0 1 {name=l59 lab=load_sel_b}
C {devices/lab_pin.sym} 1320 30 0 1 {name=l60 lab=VSS}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l61 lab=load_sel}
C {devices/lab_pin.sym} 1320 0 0 1 {name=l62 lab=VSS}
T {static select, inverted} 1280 -160 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 -200 0 0 {name=Cpclk gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 -210 0 0 {name=l63 lab=pclk}
C {devices/parax_cap.sym} 1500 -100 0 0 {name=Cmcp gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 -110 0 0 {name=l64 lab=mcp}
C {devices/parax_cap.sym} 1500 0 0 0 {name=Cmcn gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 -10 0 0 {name=l65 lab=mcn}
C {devices/parax_cap.sym} 1500 100 0 0 {name=Clsb gnd=VSS value=5f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 90 0 0 {name=l66 lab=load_sel_b}
T {pclk to counter ~50 um; mc pair to odd/even ~20 um; select to three cells ~50 um} 1540 -180 0 0 0.2 0.2 {}
