v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror diode: one 3 um finger of the M1 array, 1:50, 100 uA} -300 -300 0 0 0.2 0.2 {}
T {iref switch: 18 mV drop at 100 uA, opened by pd} -300 -270 0 0 0.2 0.2 {}
T {rb: 5 kohm, well above the 50 ohm source seen through the match, so its noise stays small} -300 -240 0 0 0.2 0.2 {}
T {vg2 pull-up: M2 gate to vdd with no current, so any small device will do} -300 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MB L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=vg1}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=vg1}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MS L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l5 lab=iref}
C {lab_pin.sym} -20 0 0 0 {name=l6 lab=pdb}
C {lab_pin.sym} 20 30 0 0 {name=l7 lab=vg1}
C {lab_pin.sym} 20 0 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 70 0 0 {name=l9 lab=vg1}
C {lab_pin.sym} 130 100 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 170 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 170 100 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=RB W=0.35 L=4.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l13 lab=vg1}
C {lab_pin.sym} 300 130 0 0 {name=l14 lab=g1}
C {lab_pin.sym} 280 100 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 450 0 0 0 {name=MP2 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 -30 0 0 {name=l16 lab=vdd}
C {lab_pin.sym} 430 0 0 0 {name=l17 lab=pd}
C {lab_pin.sym} 470 30 0 0 {name=l18 lab=vg2}
C {lab_pin.sym} 470 0 0 0 {name=l19 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 450 100 0 0 {name=MN2 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 470 70 0 0 {name=l20 lab=vg2}
C {lab_pin.sym} 430 100 0 0 {name=l21 lab=pd}
C {lab_pin.sym} 470 130 0 0 {name=l22 lab=vss}
C {lab_pin.sym} 470 100 0 0 {name=l23 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MPI L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -30 0 0 {name=l24 lab=vdd}
C {lab_pin.sym} 580 0 0 0 {name=l25 lab=pd}
C {lab_pin.sym} 620 30 0 0 {name=l26 lab=pdb}
C {lab_pin.sym} 620 0 0 0 {name=l27 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 600 100 0 0 {name=MNI L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 70 0 0 {name=l28 lab=pdb}
C {lab_pin.sym} 580 100 0 0 {name=l29 lab=pd}
C {lab_pin.sym} 620 130 0 0 {name=l30 lab=vss}
C {lab_pin.sym} 620 100 0 0 {name=l31 lab=vss}
T {pd inverter, minimum size} 560 -60 0 0 0.2 0.2 {}
C {iopin.sym} -300 -150 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -90 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=pd}
C {iopin.sym} -300 -30 0 0 {name=p5 lab=vg1}
C {opin.sym} -300 0 0 0 {name=p6 lab=g1}
C {opin.sym} -300 30 0 0 {name=p7 lab=vg2}
