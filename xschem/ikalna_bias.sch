v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {mirror diode: one 3 um finger of the M1 array, 1:50, so 100 uA sets 5 mA} -300 -300 0 0 0.2 0.2 {}
T {iref is the diode node itself. A series switch here starved the mirror at ss_cold, so pd pulls the node low instead and the bench reference is gated off} -300 -270 0 0 0.2 0.2 {}
T {rb: 5 kohm, well above the 50 ohm source seen through the match, so its noise stays small} -300 -240 0 0 0.2 0.2 {}
T {vg2 pull-up: M2 gate to vdd with no current, so any small device will do} -300 -210 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=MB L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l1 lab=iref}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=iref}
C {lab_pin.sym} 20 130 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 100 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 150 100 0 0 {name=MPD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 170 70 0 0 {name=l9 lab=iref}
C {lab_pin.sym} 130 100 0 0 {name=l10 lab=pd}
C {lab_pin.sym} 170 130 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 170 100 0 0 {name=l12 lab=vss}
T {pd pull-down, minimum size} 130 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 300 100 0 0 {name=RB W=0.35 L=4.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 70 0 0 {name=l13 lab=iref}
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
C {iopin.sym} -300 -150 0 0 {name=p1 lab=vdd}
C {iopin.sym} -300 -120 0 0 {name=p2 lab=vss}
C {iopin.sym} -300 -90 0 0 {name=p3 lab=iref}
C {ipin.sym} -300 -60 0 0 {name=p4 lab=pd}
C {opin.sym} -300 -30 0 0 {name=p6 lab=g1}
C {opin.sym} -300 0 0 0 {name=p7 lab=vg2}
