v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=track}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=fire}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=tap}
C {devices/ipin.sym} -300 0 0 0 {name=p6 lab=tapb}
C {devices/opin.sym} -300 40 0 0 {name=p7 lab=q}
C {devices/opin.sym} -300 80 0 0 {name=p8 lab=qb}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -100 500 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} -120 500 0 0 {name=l1 lab=track}
C {devices/lab_pin.sym} -80 470 0 1 {name=l2 lab=tap}
C {devices/lab_pin.sym} -80 530 0 1 {name=l3 lab=hp}
C {devices/lab_pin.sym} -80 500 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 500 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 500 0 0 {name=l5 lab=track}
C {devices/lab_pin.sym} 720 470 0 1 {name=l6 lab=tapb}
C {devices/lab_pin.sym} 720 530 0 1 {name=l7 lab=hn}
C {devices/lab_pin.sym} 720 500 0 1 {name=l8 lab=VSS}
T {LVT switches freeze tap and tapb as track falls} -140 560 0 0 0.2 0.2 {}
T {equal switches: both sides hold a moving tap} 660 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 -100 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l9 lab=fire}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l10 lab=tail}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l11 lab=VDD}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l12 lab=VDD}
T {tail} 240 -130 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 20 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 20 0 0 {name=l13 lab=hp}
C {devices/lab_pin.sym} 120 50 0 1 {name=l14 lab=xp}
C {devices/lab_pin.sym} 120 -10 0 1 {name=l15 lab=tail}
C {devices/lab_pin.sym} 120 20 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 20 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 20 0 0 {name=l17 lab=hn}
C {devices/lab_pin.sym} 320 50 0 1 {name=l18 lab=xn}
C {devices/lab_pin.sym} 320 -10 0 1 {name=l19 lab=tail}
C {devices/lab_pin.sym} 320 20 0 1 {name=l20 lab=VDD}
T {PMOS pair: the kick leaves the held levels low} 340 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 140 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 140 0 0 {name=l21 lab=outp}
C {devices/lab_pin.sym} 120 170 0 1 {name=l22 lab=outn}
C {devices/lab_pin.sym} 120 110 0 1 {name=l23 lab=xp}
C {devices/lab_pin.sym} 120 140 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 140 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 140 0 0 {name=l25 lab=outn}
C {devices/lab_pin.sym} 320 170 0 1 {name=l26 lab=outp}
C {devices/lab_pin.sym} 320 110 0 1 {name=l27 lab=xn}
C {devices/lab_pin.sym} 320 140 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 280 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 280 0 0 {name=l29 lab=outp}
C {devices/lab_pin.sym} 120 250 0 1 {name=l30 lab=outn}
C {devices/lab_pin.sym} 120 310 0 1 {name=l31 lab=VSS}
C {devices/lab_pin.sym} 120 280 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 280 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 280 0 0 {name=l33 lab=outn}
C {devices/lab_pin.sym} 320 250 0 1 {name=l34 lab=outp}
C {devices/lab_pin.sym} 320 310 0 1 {name=l35 lab=VSS}
C {devices/lab_pin.sym} 320 280 0 1 {name=l36 lab=VSS}
T {latch pairs} 340 200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 280 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 280 0 0 {name=l37 lab=fire}
C {devices/lab_pin.sym} 520 250 0 1 {name=l38 lab=outn}
C {devices/lab_pin.sym} 520 310 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 520 280 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 280 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 280 0 0 {name=l41 lab=fire}
C {devices/lab_pin.sym} 720 250 0 1 {name=l42 lab=outp}
C {devices/lab_pin.sym} 720 310 0 1 {name=l43 lab=VSS}
C {devices/lab_pin.sym} 720 280 0 1 {name=l44 lab=VSS}
T {reset while fire is high} 540 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 640 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 640 0 0 {name=l45 lab=qb}
C {devices/lab_pin.sym} 120 670 0 1 {name=l46 lab=q}
C {devices/lab_pin.sym} 120 610 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 120 640 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 760 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 80 760 0 0 {name=l49 lab=qb}
C {devices/lab_pin.sym} 120 730 0 1 {name=l50 lab=q}
C {devices/lab_pin.sym} 120 790 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 120 760 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 640 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 640 0 0 {name=l53 lab=q}
C {devices/lab_pin.sym} 520 670 0 1 {name=l54 lab=qb}
C {devices/lab_pin.sym} 520 610 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 520 640 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 500 760 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 480 760 0 0 {name=l57 lab=q}
C {devices/lab_pin.sym} 520 730 0 1 {name=l58 lab=qb}
C {devices/lab_pin.sym} 520 790 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 520 760 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 300 880 0 0 {name=M16 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 280 880 0 0 {name=l61 lab=outp}
C {devices/lab_pin.sym} 320 850 0 1 {name=l62 lab=qb}
C {devices/lab_pin.sym} 320 910 0 1 {name=l63 lab=VSS}
C {devices/lab_pin.sym} 320 880 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 880 0 0 {name=M17 L=0.15 W=0.84 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 680 880 0 0 {name=l65 lab=outn}
C {devices/lab_pin.sym} 720 850 0 1 {name=l66 lab=q}
C {devices/lab_pin.sym} 720 910 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 720 880 0 1 {name=l68 lab=VSS}
T {SR latch holds q through reset} 740 760 0 0 0.2 0.2 {}
T {set, reset 2x the latch PMOS} 740 900 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 900 640 0 0 {name=C1 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 900 630 0 0 {name=l69 lab=q}
C {devices/parax_cap.sym} 900 740 0 0 {name=C2 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 900 730 0 0 {name=l70 lab=qb}
T {q or qb to logic input, ~30 um} 920 650 0 0 0.2 0.2 {}
