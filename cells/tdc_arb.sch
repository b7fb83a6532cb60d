v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 -160 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 -120 0 0 {name=p3 lab=start}
C {devices/ipin.sym} -300 -80 0 0 {name=p4 lab=stop}
C {devices/ipin.sym} -300 -40 0 0 {name=p5 lab=stop_d}
C {devices/opin.sym} -300 0 0 0 {name=p6 lab=late}
C {sky130_stdcells/dfrtp_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -90 -20 0 0 {name=l1 lab=start}
C {devices/lab_pin.sym} -90 0 0 0 {name=l2 lab=VDD}
C {devices/lab_pin.sym} -90 20 0 0 {name=l3 lab=clear_b}
C {devices/lab_pin.sym} 90 -20 0 1 {name=l4 lab=div_seen}
C {sky130_stdcells/nand2_1.sym} -200 200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} -260 180 0 0 {name=l5 lab=stop}
C {devices/lab_pin.sym} -260 220 0 0 {name=l6 lab=stop_d}
C {devices/lab_pin.sym} -140 200 0 1 {name=l7 lab=clear_b}
C {sky130_stdcells/dfxtp_1.sym} 300 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 210 -10 0 0 {name=l8 lab=stop_d}
C {devices/lab_pin.sym} 210 10 0 0 {name=l9 lab=div_seen}
C {devices/lab_pin.sym} 390 -10 0 1 {name=l10 lab=early}
C {sky130_stdcells/inv_1.sym} 550 -10 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD prefix=sky130_fd_sc_hd__ }
C {devices/lab_pin.sym} 510 -10 0 0 {name=l11 lab=early}
C {devices/lab_pin.sym} 590 -10 0 1 {name=l12 lab=late}
C {devices/parax_cap.sym} 700 60 0 0 {name=C1 gnd=VSS value=3f m=1}
C {devices/lab_pin.sym} 700 50 0 0 {name=l13 lab=late}
T {late to logic input, ~30 um} 720 70 0 0 0.2 0.2 {}
T {x1 records a divider edge. It is held clear while stop and stop_d are both high,} -300 300 0 0 0.2 0.2 {}
T {from just after the reference edge to the falling edge half a period later, so} -300 320 0 0 0.2 0.2 {}
T {only a divider edge in the half period before a reference edge sets it.} -300 340 0 0 0.2 0.2 {}
T {x3 samples it at stop_d: early = 1, late = 0. The clear waits for stop_d,} -300 360 0 0 0.2 0.2 {}
T {the delay in the reset path, so x3 has sampled before x1 is cleared.} -300 380 0 0 0.2 0.2 {}
T {A divider pulse that has ended again (leads past 3.3 ns) still counts.} -300 400 0 0 0.2 0.2 {}
