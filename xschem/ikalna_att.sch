v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -360 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -320 0 0 {name=p3 lab=tport}
C {iopin.sym} -400 -280 0 0 {name=p4 lab=rfin}
C {ipin.sym} -400 -240 0 0 {name=p5 lab=att_hi}
C {ipin.sym} -400 -200 0 0 {name=p6 lab=att_lo}
T {switched-resistor injector} -400 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -300 0 0 {name=MNA L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -300 0 0 {name=l7 lab=att_hi}
C {lab_pin.sym} -180 -300 0 0 {name=l8 lab=vdd}
C {lab_pin.sym} -180 -330 0 0 {name=l9 lab=vdd}
C {lab_pin.sym} -180 -270 0 0 {name=l10 lab=nor_mid}
C {sky130_fd_pr/pfet_01v8.sym} -200 -200 0 0 {name=MNB L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -200 0 0 {name=l11 lab=att_lo}
C {lab_pin.sym} -180 -200 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -180 -230 0 0 {name=l13 lab=nor_mid}
C {lab_pin.sym} -180 -170 0 0 {name=l14 lab=iso}
C {sky130_fd_pr/nfet_01v8.sym} -200 -100 0 0 {name=MNC L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -220 -100 0 0 {name=l15 lab=att_hi}
C {lab_pin.sym} -180 -100 0 0 {name=l16 lab=vss}
C {lab_pin.sym} -180 -130 0 0 {name=l17 lab=iso}
C {lab_pin.sym} -180 -70 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -100 0 0 {name=MND L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -100 0 0 {name=l19 lab=att_lo}
C {lab_pin.sym} -80 -100 0 0 {name=l20 lab=vss}
C {lab_pin.sym} -80 -130 0 0 {name=l21 lab=iso}
C {lab_pin.sym} -80 -70 0 0 {name=l22 lab=vss}
T {iso = nor(att_hi, att_lo)} -260 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=MISO L=0.15 W=40 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -300 0 0 {name=l23 lab=iso}
C {lab_pin.sym} 20 -300 0 0 {name=l24 lab=vss}
C {lab_pin.sym} 20 -330 0 0 {name=l25 lab=tport}
C {lab_pin.sym} 20 -270 0 0 {name=l26 lab=vss}
T {holds tport low in normal operation} 40 -320 0 0 0.2 0.2 {}
T {15 dB step} 200 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=MSH L=0.15 W=17 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -300 0 0 {name=l27 lab=att_hi}
C {lab_pin.sym} 220 -300 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 220 -330 0 0 {name=l29 lab=xhi}
C {lab_pin.sym} 220 -270 0 0 {name=l30 lab=tport}
T {series, ron 45 ohm sets off cap at rfin} 240 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 -300 0 0 {name=RSH0 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -330 0 0 {name=l31 lab=xhi}
C {lab_pin.sym} 400 -270 0 0 {name=l32 lab=rfin}
C {lab_pin.sym} 380 -300 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 480 -300 0 0 {name=RSH1 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 480 -330 0 0 {name=l34 lab=xhi}
C {lab_pin.sym} 480 -270 0 0 {name=l35 lab=rfin}
C {lab_pin.sym} 460 -300 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 200 -100 0 0 {name=MPH L=0.15 W=14 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -100 0 0 {name=l37 lab=att_hi}
C {lab_pin.sym} 220 -100 0 0 {name=l38 lab=vss}
C {lab_pin.sym} 220 -130 0 0 {name=l39 lab=tport}
C {lab_pin.sym} 220 -70 0 0 {name=l40 lab=vss}
T {shunt ron alone, tracks series ron} 240 -120 0 0 0.2 0.2 {}
T {25 dB step} 900 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 -300 0 0 {name=MSL L=0.15 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -300 0 0 {name=l41 lab=att_lo}
C {lab_pin.sym} 920 -300 0 0 {name=l42 lab=vss}
C {lab_pin.sym} 920 -330 0 0 {name=l43 lab=xlo}
C {lab_pin.sym} 920 -270 0 0 {name=l44 lab=tport}
T {series, ron 77 ohm} 940 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -300 0 0 {name=RSL0 W=2.85 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -330 0 0 {name=l45 lab=xlo}
C {lab_pin.sym} 1100 -270 0 0 {name=l46 lab=rfin}
C {lab_pin.sym} 1080 -300 0 0 {name=l47 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 900 -100 0 0 {name=MPL L=0.15 W=80 nf=8 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -100 0 0 {name=l48 lab=att_lo}
C {lab_pin.sym} 920 -100 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 920 -130 0 0 {name=l50 lab=padlo}
C {lab_pin.sym} 920 -70 0 0 {name=l51 lab=vss}
T {shunt, ron well below poly} 940 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1100 -100 0 0 {name=RPL0 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -130 0 0 {name=l52 lab=tport}
C {lab_pin.sym} 1100 -70 0 0 {name=l53 lab=padlo}
C {lab_pin.sym} 1080 -100 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1180 -100 0 0 {name=RPL1 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1180 -130 0 0 {name=l55 lab=tport}
C {lab_pin.sym} 1180 -70 0 0 {name=l56 lab=padlo}
C {lab_pin.sym} 1160 -100 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1260 -100 0 0 {name=RPL2 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1260 -130 0 0 {name=l58 lab=tport}
C {lab_pin.sym} 1260 -70 0 0 {name=l59 lab=padlo}
C {lab_pin.sym} 1240 -100 0 0 {name=l60 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1340 -100 0 0 {name=RPL3 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1340 -130 0 0 {name=l61 lab=tport}
C {lab_pin.sym} 1340 -70 0 0 {name=l62 lab=padlo}
C {lab_pin.sym} 1320 -100 0 0 {name=l63 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1420 -100 0 0 {name=RPL4 W=5.73 L=0.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1420 -130 0 0 {name=l64 lab=tport}
C {lab_pin.sym} 1420 -70 0 0 {name=l65 lab=padlo}
C {lab_pin.sym} 1400 -100 0 0 {name=l66 lab=vss}
T {2 x 101 ohm units in parallel} 400 -380 0 0 0.2 0.2 {}
T {200 ohm unit, same l as the 101 ohm unit} 1100 -380 0 0 0.2 0.2 {}
T {5 x 101 ohm units, 20 ohm} 1100 -160 0 0 0.2 0.2 {}
T {every resistor has l = 0.5 so head and body share, and so temperature drift, match} 0 80 0 0 0.2 0.2 {}
C {capa.sym} -100 100 0 0 {name=CWRF m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} -100 70 0 0 {name=l67 lab=rfin}
C {lab_pin.sym} -100 130 0 0 {name=l68 lab=vss}
T {wire estimate: 60 um of met1 at 0.05 fF/um} -80 80 0 0 0.2 0.2 {}
