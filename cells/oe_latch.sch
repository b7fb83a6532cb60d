v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 -500 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -460 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -420 0 0 {name=p3 lab=xp}
C {devices/ipin.sym} -400 -380 0 0 {name=p4 lab=xn}
C {devices/ipin.sym} -400 -340 0 0 {name=p5 lab=yp}
C {devices/ipin.sym} -400 -300 0 0 {name=p6 lab=yn}
C {devices/ipin.sym} -400 -260 0 0 {name=p7 lab=ck}
C {devices/ipin.sym} -400 -220 0 0 {name=p8 lab=ckb}
C {devices/opin.sym} -400 -180 0 0 {name=p9 lab=q}
C {devices/opin.sym} -400 -140 0 0 {name=p10 lab=qb}
C {devices/ipin.sym} -400 -100 0 0 {name=p11 lab=nbias}
C {devices/ipin.sym} -400 -60 0 0 {name=p12 lab=lo_b}
C {devices/ipin.sym} -400 -20 0 0 {name=p13 lab=lo}
C {sky130_fd_pr/res_high_po.sym} 0 -500 0 0 {name=Rm1 W=0.69 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -530 0 1 {name=l1 lab=VDD}
C {devices/lab_pin.sym} 0 -470 0 1 {name=l2 lab=am}
C {devices/lab_pin.sym} -20 -500 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -400 0 0 {name=Rm2 W=0.69 L=5.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 0 -430 0 1 {name=l4 lab=am}
C {devices/lab_pin.sym} 0 -370 0 1 {name=l5 lab=m}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 -500 0 0 {name=Rm3 W=0.69 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -530 0 1 {name=l7 lab=VDD}
C {devices/lab_pin.sym} 160 -470 0 1 {name=l8 lab=bm}
C {devices/lab_pin.sym} 140 -500 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 160 -400 0 0 {name=Rm4 W=0.69 L=5.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 160 -430 0 1 {name=l10 lab=bm}
C {devices/lab_pin.sym} 160 -370 0 1 {name=l11 lab=mb}
C {devices/lab_pin.sym} 140 -400 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 320 -450 0 0 {name=MWm L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -480 0 1 {name=l13 lab=bm}
C {devices/lab_pin.sym} 340 -420 0 1 {name=l14 lab=am}
C {devices/lab_pin.sym} 300 -450 0 0 {name=l15 lab=lo_b}
C {devices/lab_pin.sym} 340 -450 0 1 {name=l16 lab=VDD}
T {R_hi 5k, R_lo 3k a side} -40 -580 0 0 0.2 0.2 {}
T {ties mids: R_lo} 300 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -500 0 0 {name=Rs1 W=0.69 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -530 0 1 {name=l17 lab=VDD}
C {devices/lab_pin.sym} 600 -470 0 1 {name=l18 lab=as}
C {devices/lab_pin.sym} 580 -500 0 0 {name=l19 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 -400 0 0 {name=Rs2 W=0.69 L=5.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 600 -430 0 1 {name=l20 lab=as}
C {devices/lab_pin.sym} 600 -370 0 1 {name=l21 lab=q}
C {devices/lab_pin.sym} 580 -400 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 760 -500 0 0 {name=Rs3 W=0.69 L=3.12 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 -530 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 760 -470 0 1 {name=l24 lab=bs}
C {devices/lab_pin.sym} 740 -500 0 0 {name=l25 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 760 -400 0 0 {name=Rs4 W=0.69 L=5.24 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 760 -430 0 1 {name=l26 lab=bs}
C {devices/lab_pin.sym} 760 -370 0 1 {name=l27 lab=qb}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 920 -450 0 0 {name=MWs L=0.15 W=3 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 940 -480 0 1 {name=l29 lab=bs}
C {devices/lab_pin.sym} 940 -420 0 1 {name=l30 lab=as}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l31 lab=lo_b}
C {devices/lab_pin.sym} 940 -450 0 1 {name=l32 lab=VDD}
T {R_hi 5k, R_lo 3k a side} 560 -580 0 0 0.2 0.2 {}
T {ties mids: R_lo} 900 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MM1 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l33 lab=mb}
C {devices/lab_pin.sym} 20 30 0 1 {name=l34 lab=x0}
C {devices/lab_pin.sym} -20 0 0 0 {name=l35 lab=xn}
C {devices/lab_pin.sym} 20 0 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MM5 L=0.15 W=8 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 20 70 0 1 {name=l37 lab=x0}
C {devices/lab_pin.sym} 20 130 0 1 {name=l38 lab=s0}
C {devices/lab_pin.sym} -20 100 0 0 {name=l39 lab=yn}
C {devices/lab_pin.sym} 20 100 0 1 {name=l40 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 0 0 0 {name=MM2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 -30 0 1 {name=l41 lab=m}
C {devices/lab_pin.sym} 180 30 0 1 {name=l42 lab=s0}
C {devices/lab_pin.sym} 140 0 0 0 {name=l43 lab=xp}
C {devices/lab_pin.sym} 180 0 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 160 100 0 0 {name=MM6 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 180 70 0 1 {name=l45 lab=m}
C {devices/lab_pin.sym} 180 130 0 1 {name=l46 lab=s0}
C {devices/lab_pin.sym} 140 100 0 0 {name=l47 lab=yp}
C {devices/lab_pin.sym} 180 100 0 1 {name=l48 lab=VSS}
T {NAND stack 2x: one NOR leg} -60 160 0 0 0.2 0.2 {}
T {q = not (x or y)} -60 185 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=MM3 L=0.15 W=3.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 340 -30 0 1 {name=l49 lab=mb}
C {devices/lab_pin.sym} 340 30 0 1 {name=l50 lab=s1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l51 lab=m}
C {devices/lab_pin.sym} 340 0 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MM4 L=0.15 W=3.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 500 -30 0 1 {name=l53 lab=m}
C {devices/lab_pin.sym} 500 30 0 1 {name=l54 lab=s1}
C {devices/lab_pin.sym} 460 0 0 0 {name=l55 lab=mb}
C {devices/lab_pin.sym} 500 0 0 1 {name=l56 lab=VSS}
T {hold pair, read/1.2} 300 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MS1 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l57 lab=qb}
C {devices/lab_pin.sym} 720 30 0 1 {name=l58 lab=s2}
C {devices/lab_pin.sym} 680 0 0 0 {name=l59 lab=m}
C {devices/lab_pin.sym} 720 0 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 860 0 0 0 {name=MS2 L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 880 -30 0 1 {name=l61 lab=q}
C {devices/lab_pin.sym} 880 30 0 1 {name=l62 lab=s2}
C {devices/lab_pin.sym} 840 0 0 0 {name=l63 lab=mb}
C {devices/lab_pin.sym} 880 0 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1020 0 0 0 {name=MS3 L=0.15 W=3.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1040 -30 0 1 {name=l65 lab=qb}
C {devices/lab_pin.sym} 1040 30 0 1 {name=l66 lab=s3}
C {devices/lab_pin.sym} 1000 0 0 0 {name=l67 lab=q}
C {devices/lab_pin.sym} 1040 0 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1180 0 0 0 {name=MS4 L=0.15 W=3.33 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1200 -30 0 1 {name=l69 lab=q}
C {devices/lab_pin.sym} 1200 30 0 1 {name=l70 lab=s3}
C {devices/lab_pin.sym} 1160 0 0 0 {name=l71 lab=qb}
C {devices/lab_pin.sym} 1200 0 0 1 {name=l72 lab=VSS}
T {slave read / hold} 680 60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MCmR L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 270 0 1 {name=l73 lab=s0}
C {devices/lab_pin.sym} 220 330 0 1 {name=l74 lab=rm}
C {devices/lab_pin.sym} 180 300 0 0 {name=l75 lab=ckb}
C {devices/lab_pin.sym} 220 300 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=MCmH L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 270 0 1 {name=l77 lab=s1}
C {devices/lab_pin.sym} 420 330 0 1 {name=l78 lab=hm}
C {devices/lab_pin.sym} 380 300 0 0 {name=l79 lab=ck}
C {devices/lab_pin.sym} 420 300 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 480 0 0 {name=MTmR L=1 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 220 450 0 1 {name=l81 lab=rm}
C {devices/lab_pin.sym} 220 510 0 1 {name=l82 lab=VSS}
C {devices/lab_pin.sym} 180 480 0 0 {name=l83 lab=nbias}
C {devices/lab_pin.sym} 220 480 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MTmH L=1 W=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 450 0 1 {name=l85 lab=hm}
C {devices/lab_pin.sym} 420 510 0 1 {name=l86 lab=VSS}
C {devices/lab_pin.sym} 380 480 0 0 {name=l87 lab=nbias}
C {devices/lab_pin.sym} 420 480 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 300 0 0 {name=MLm L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 270 0 1 {name=l89 lab=rm}
C {devices/lab_pin.sym} 620 330 0 1 {name=l90 lab=xm}
C {devices/lab_pin.sym} 580 300 0 0 {name=l91 lab=lo}
C {devices/lab_pin.sym} 620 300 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 480 0 0 {name=MTmL L=1 W=1 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 620 450 0 1 {name=l93 lab=xm}
C {devices/lab_pin.sym} 620 510 0 1 {name=l94 lab=VSS}
C {devices/lab_pin.sym} 580 480 0 0 {name=l95 lab=nbias}
C {devices/lab_pin.sym} 620 480 0 1 {name=l96 lab=VSS}
T {master: read on ckb, hold on ck} 180 360 0 0 0.2 0.2 {}
T {read tail 4 units, 72 uA at tt} 180 540 0 0 0.2 0.2 {}
T {hold tail 2.5 units on R_hi: static (gm R 1.9);} 380 540 0 0 0.2 0.2 {}
T {on R_lo 1.75 units, gm R under 1,} 380 565 0 0 0.2 0.2 {}
T {so a held value decays} 380 590 0 0 0.2 0.2 {}
T {R_lo adds 6 read units: read gain 2.9 on 3k} 580 360 0 0 0.2 0.2 {}
T {hold switch 1 um: carries 45 uA} 380 385 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 300 0 0 {name=MCsR L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 270 0 1 {name=l97 lab=s2}
C {devices/lab_pin.sym} 920 330 0 1 {name=l98 lab=rs}
C {devices/lab_pin.sym} 880 300 0 0 {name=l99 lab=ck}
C {devices/lab_pin.sym} 920 300 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 300 0 0 {name=MCsH L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 270 0 1 {name=l101 lab=s3}
C {devices/lab_pin.sym} 1120 330 0 1 {name=l102 lab=hs}
C {devices/lab_pin.sym} 1080 300 0 0 {name=l103 lab=ckb}
C {devices/lab_pin.sym} 1120 300 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 900 480 0 0 {name=MTsR L=1 W=1 nf=1 mult=4 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 920 450 0 1 {name=l105 lab=rs}
C {devices/lab_pin.sym} 920 510 0 1 {name=l106 lab=VSS}
C {devices/lab_pin.sym} 880 480 0 0 {name=l107 lab=nbias}
C {devices/lab_pin.sym} 920 480 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 480 0 0 {name=MTsH L=1 W=1.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 450 0 1 {name=l109 lab=hs}
C {devices/lab_pin.sym} 1120 510 0 1 {name=l110 lab=VSS}
C {devices/lab_pin.sym} 1080 480 0 0 {name=l111 lab=nbias}
C {devices/lab_pin.sym} 1120 480 0 1 {name=l112 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 300 0 0 {name=MLs L=0.15 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 270 0 1 {name=l113 lab=rs}
C {devices/lab_pin.sym} 1320 330 0 1 {name=l114 lab=xs}
C {devices/lab_pin.sym} 1280 300 0 0 {name=l115 lab=lo}
C {devices/lab_pin.sym} 1320 300 0 1 {name=l116 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1300 480 0 0 {name=MTsL L=1 W=1 nf=1 mult=6 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l117 lab=xs}
C {devices/lab_pin.sym} 1320 510 0 1 {name=l118 lab=VSS}
C {devices/lab_pin.sym} 1280 480 0 0 {name=l119 lab=nbias}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l120 lab=VSS}
T {slave: read on ck, hold on ckb} 880 360 0 0 0.2 0.2 {}
T {read tail 4 units, 72 uA at tt} 880 540 0 0 0.2 0.2 {}
T {hold tail 2.5 units on R_hi: static (gm R 1.9);} 1080 540 0 0 0.2 0.2 {}
T {on R_lo 1.75 units, gm R under 1,} 1080 565 0 0 0.2 0.2 {}
T {so a held value decays} 1080 590 0 0 0.2 0.2 {}
T {R_lo adds 6 read units: read gain 2.9 on 3k} 1280 360 0 0 0.2 0.2 {}
T {hold switch 1 um: carries 45 uA} 1080 385 0 0 0.2 0.2 {}
C {devices/parax_cap.sym} 1500 -200 0 0 {name=Cq gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 -210 0 0 {name=l121 lab=q}
C {devices/parax_cap.sym} 1500 -100 0 0 {name=Cqb gnd=VSS value=2f m=1 lvs_ignore=open}
C {devices/lab_pin.sym} 1500 -110 0 0 {name=l122 lab=qb}
T {route to next stage, ~20 um} 1540 -180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 660 0 0 {name=MXmH L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 630 0 1 {name=lxma1 lab=hm}
C {devices/lab_pin.sym} 420 690 0 1 {name=lxma2 lab=hmx}
C {devices/lab_pin.sym} 380 660 0 0 {name=lxma3 lab=lo_b}
C {devices/lab_pin.sym} 420 660 0 1 {name=lxma4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 760 0 0 {name=MTmX L=1 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 420 730 0 1 {name=lxmb1 lab=hmx}
C {devices/lab_pin.sym} 420 790 0 1 {name=lxmb2 lab=VSS}
C {devices/lab_pin.sym} 380 760 0 0 {name=lxmb3 lab=nbias}
C {devices/lab_pin.sym} 420 760 0 1 {name=lxmb4 lab=VSS}
T {R_hi only: 0.75 unit behind a switch on lo_b,} 380 820 0 0 0.2 0.2 {}
T {so R_lo holds on 1.75 units (hold gain under 1) and decays} 380 845 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 660 0 0 {name=MXsH L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 630 0 1 {name=lxsa1 lab=hs}
C {devices/lab_pin.sym} 1120 690 0 1 {name=lxsa2 lab=hsx}
C {devices/lab_pin.sym} 1080 660 0 0 {name=lxsa3 lab=lo_b}
C {devices/lab_pin.sym} 1120 660 0 1 {name=lxsa4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1100 760 0 0 {name=MTsX L=1 W=0.75 nf=1 mult=1 model=nfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {devices/lab_pin.sym} 1120 730 0 1 {name=lxsb1 lab=hsx}
C {devices/lab_pin.sym} 1120 790 0 1 {name=lxsb2 lab=VSS}
C {devices/lab_pin.sym} 1080 760 0 0 {name=lxsb3 lab=nbias}
C {devices/lab_pin.sym} 1120 760 0 1 {name=lxsb4 lab=VSS}
T {R_hi only: 0.75 unit behind a switch on lo_b,} 1080 820 0 0 0.2 0.2 {}
T {so R_lo holds on 1.75 units (hold gain under 1) and decays} 1080 845 0 0 0.2 0.2 {}
