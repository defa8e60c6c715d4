v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input device: 50 fingers of 3 um, 5 mA at about 33 uA/um for low noise at Lg + Ls = 6.8 nH} -200 -260 0 0 0.2 0.2 {}
T {cascode: same finger array, shares the current and shields Cgd of M1} -200 -230 0 0 0.2 0.2 {}
T {50 separate stacks: each cascode node is one uncontacted diffusion between an M1 and an M2 finger} -200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2[49:0] L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g2}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=c[49:0]}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1[49:0] L=0.15 W=3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=c[49:0]}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=g1}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=d2}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=g1}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=s1}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=g2}
C {iopin.sym} -300 20 0 0 {name=p5 lab=vss}
