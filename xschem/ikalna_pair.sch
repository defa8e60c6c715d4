v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {input device: 50 fingers of 3 um, 5 mA at about 33 uA/um for low noise at Lg + Ls = 6.8 nH} -200 -260 0 0 0.2 0.2 {}
T {cascode: same finger array, shares the current and shields Cgd of M1} -200 -230 0 0 0.2 0.2 {}
T {wire loads, estimated at 0.1 fF/um for 100 to 150 um of met2 and met3 per RF net} -200 -200 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M2 L=0.15 W=150 nf=50 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=d2}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=g2}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=c}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 0 100 0 0 {name=M1 L=0.15 W=150 nf=50 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 70 0 0 {name=l5 lab=c}
C {lab_pin.sym} -20 100 0 0 {name=l6 lab=g1}
C {lab_pin.sym} 20 130 0 0 {name=l7 lab=s1}
C {lab_pin.sym} 20 100 0 0 {name=l8 lab=vss}
C {capa.sym} 200 0 0 0 {name=Cw1 value=15f}
C {lab_pin.sym} 200 -30 0 0 {name=l9 lab=d2}
C {lab_pin.sym} 200 30 0 0 {name=l10 lab=vss}
C {capa.sym} 300 0 0 0 {name=Cw2 value=10f}
C {lab_pin.sym} 300 -30 0 0 {name=l11 lab=c}
C {lab_pin.sym} 300 30 0 0 {name=l12 lab=vss}
C {capa.sym} 400 0 0 0 {name=Cw3 value=15f}
C {lab_pin.sym} 400 -30 0 0 {name=l13 lab=g1}
C {lab_pin.sym} 400 30 0 0 {name=l14 lab=vss}
C {capa.sym} 500 0 0 0 {name=Cw4 value=10f}
C {lab_pin.sym} 500 -30 0 0 {name=l15 lab=s1}
C {lab_pin.sym} 500 30 0 0 {name=l16 lab=vss}
C {iopin.sym} -300 -100 0 0 {name=p1 lab=d2}
C {ipin.sym} -300 -70 0 0 {name=p2 lab=g1}
C {iopin.sym} -300 -40 0 0 {name=p3 lab=s1}
C {ipin.sym} -300 -10 0 0 {name=p4 lab=g2}
C {iopin.sym} -300 20 0 0 {name=p5 lab=vss}
