v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -600 -560 0 0 {name=p2 lab=vss}
C {iopin.sym} -600 -520 0 0 {name=p3 lab=drain}
C {ipin.sym} -600 -480 0 0 {name=p4 lab=en}
C {ipin.sym} -600 -440 0 0 {name=p5 lab=pins_on}
C {opin.sym} -600 -400 0 0 {name=p6 lab=fdet}
C {opin.sym} -600 -360 0 0 {name=p7 lab=frep}
C {opin.sym} -600 -320 0 0 {name=p8 lab=vdet}
C {opin.sym} -600 -280 0 0 {name=p9 lab=vrep}
T {control inverters} -400 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -560 0 0 {name=MIEP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -560 0 0 {name=l10 lab=en}
C {lab_pin.sym} -380 -560 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} -380 -590 0 0 {name=l12 lab=vdd}
C {lab_pin.sym} -380 -530 0 0 {name=l13 lab=en_b}
C {sky130_fd_pr/nfet_01v8.sym} -400 -460 0 0 {name=MIEN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -460 0 0 {name=l14 lab=en}
C {lab_pin.sym} -380 -460 0 0 {name=l15 lab=vss}
C {lab_pin.sym} -380 -490 0 0 {name=l16 lab=en_b}
C {lab_pin.sym} -380 -430 0 0 {name=l17 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} -250 -560 0 0 {name=MIPP L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -270 -560 0 0 {name=l18 lab=pins_on}
C {lab_pin.sym} -230 -560 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} -230 -590 0 0 {name=l20 lab=vdd}
C {lab_pin.sym} -230 -530 0 0 {name=l21 lab=pins_b}
C {sky130_fd_pr/nfet_01v8.sym} -250 -460 0 0 {name=MIPN L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -270 -460 0 0 {name=l22 lab=pins_on}
C {lab_pin.sym} -230 -460 0 0 {name=l23 lab=vss}
C {lab_pin.sym} -230 -490 0 0 {name=l24 lab=pins_b}
C {lab_pin.sym} -230 -430 0 0 {name=l25 lab=vss}
T {reference, id = (vdd - vgs) / (5 rload), so the typical part reads 10} -400 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MREN L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -300 0 0 {name=l26 lab=en_b}
C {lab_pin.sym} -380 -300 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} -380 -330 0 0 {name=l28 lab=vdd}
C {lab_pin.sym} -380 -270 0 0 {name=l29 lab=reftop}
T {ron under 1% of rref} -360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -250 -300 0 0 {name=RREF0 W=1.41 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -250 -330 0 0 {name=l30 lab=reftop}
C {lab_pin.sym} -250 -270 0 0 {name=l31 lab=refm1}
C {lab_pin.sym} -270 -300 0 0 {name=l32 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -170 -300 0 0 {name=RREF1 W=1.41 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -170 -330 0 0 {name=l33 lab=refm1}
C {lab_pin.sym} -170 -270 0 0 {name=l34 lab=refm2}
C {lab_pin.sym} -190 -300 0 0 {name=l35 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -90 -300 0 0 {name=RREF2 W=1.41 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -90 -330 0 0 {name=l36 lab=refm2}
C {lab_pin.sym} -90 -270 0 0 {name=l37 lab=refm3}
C {lab_pin.sym} -110 -300 0 0 {name=l38 lab=vss}
C {sky130_fd_pr/res_high_po.sym} -10 -300 0 0 {name=RREF3 W=1.41 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -10 -330 0 0 {name=l39 lab=refm3}
C {lab_pin.sym} -10 -270 0 0 {name=l40 lab=refm4}
C {lab_pin.sym} -30 -300 0 0 {name=l41 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 70 -300 0 0 {name=RREF4 W=1.41 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 70 -330 0 0 {name=l42 lab=refm4}
C {lab_pin.sym} 70 -270 0 0 {name=l43 lab=vbias}
C {lab_pin.sym} 50 -300 0 0 {name=l44 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 0 {name=MREF L=1 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -150 0 0 {name=l45 lab=vbias}
C {lab_pin.sym} -380 -150 0 0 {name=l46 lab=vss}
C {lab_pin.sym} -380 -180 0 0 {name=l47 lab=vbias}
C {lab_pin.sym} -380 -120 0 0 {name=l48 lab=vss}
T {diode, same as signal device} -360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -100 -150 0 0 {name=CBIAS model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} -100 -180 0 0 {name=l49 lab=vbias}
C {lab_pin.sym} -100 -120 0 0 {name=l50 lab=vss}
T {1 pf, keeps tap rf off the diode} -80 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -150 0 0 {name=MDIS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -270 -150 0 0 {name=l51 lab=en_b}
C {lab_pin.sym} -230 -150 0 0 {name=l52 lab=vss}
C {lab_pin.sym} -230 -180 0 0 {name=l53 lab=vbias}
C {lab_pin.sym} -230 -120 0 0 {name=l54 lab=vss}
T {holds gates low when off} -210 -170 0 0 0.2 0.2 {}
T {signal device} 200 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 -560 0 0 {name=CCSIG model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 200 -590 0 0 {name=l55 lab=drain}
C {lab_pin.sym} 200 -530 0 0 {name=l56 lab=gsig}
T {tap, about 0.46 of drain with gate cap} 220 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -560 0 0 {name=CSHSIG model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -590 0 0 {name=l57 lab=gsig}
C {lab_pin.sym} 300 -530 0 0 {name=l58 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 -560 0 0 {name=RBSIG W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -590 0 0 {name=l59 lab=vbias}
C {lab_pin.sym} 400 -530 0 0 {name=l60 lab=gsig}
C {lab_pin.sym} 380 -560 0 0 {name=l61 lab=vss}
T {25 kohm gate feed, pins the gate dc} 420 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 500 -560 0 0 {name=RLSIG W=1.41 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -590 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 500 -530 0 0 {name=l63 lab=fdet}
C {lab_pin.sym} 480 -560 0 0 {name=l64 lab=vss}
T {50 kohm load} 520 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -560 0 0 {name=CFASIG model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 600 -590 0 0 {name=l65 lab=fdet}
C {lab_pin.sym} 600 -530 0 0 {name=l66 lab=vdd}
T {filter, 1.5 pf with cfb, tau 75 ns} 620 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 -560 0 0 {name=CFBSIG model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 -590 0 0 {name=l67 lab=fdet}
C {lab_pin.sym} 700 -530 0 0 {name=l68 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -350 0 0 {name=MSIG L=1 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -350 0 0 {name=l69 lab=gsig}
C {lab_pin.sym} 220 -350 0 0 {name=l70 lab=vss}
C {lab_pin.sym} 220 -380 0 0 {name=l71 lab=fdet}
C {lab_pin.sym} 220 -320 0 0 {name=l72 lab=vss}
T {4 uA, weak inversion; wl set by offset} 240 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -350 0 0 {name=MTNSIG L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -350 0 0 {name=l73 lab=pins_on}
C {lab_pin.sym} 420 -350 0 0 {name=l74 lab=vss}
C {lab_pin.sym} 420 -380 0 0 {name=l75 lab=vdet}
C {lab_pin.sym} 420 -320 0 0 {name=l76 lab=fdet}
T {pin gate} 440 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 550 -350 0 0 {name=MTPSIG L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 530 -350 0 0 {name=l77 lab=pins_b}
C {lab_pin.sym} 570 -350 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 570 -380 0 0 {name=l79 lab=fdet}
C {lab_pin.sym} 570 -320 0 0 {name=l80 lab=vdet}
C {capa.sym} 700 -350 0 0 {name=CWSIG m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 700 -380 0 0 {name=l81 lab=gsig}
C {lab_pin.sym} 700 -320 0 0 {name=l82 lab=vss}
T {wire estimate: 40 um of met1 at 0.05 fF/um} 720 -370 0 0 0.2 0.2 {}
T {idle replica, divider input at vss} 900 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -560 0 0 {name=CCREP model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -590 0 0 {name=l83 lab=vss}
C {lab_pin.sym} 900 -530 0 0 {name=l84 lab=grep}
T {tap, about 0.46 of drain with gate cap} 920 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -560 0 0 {name=CSHREP model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -590 0 0 {name=l85 lab=grep}
C {lab_pin.sym} 1000 -530 0 0 {name=l86 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1100 -560 0 0 {name=RBREP W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1100 -590 0 0 {name=l87 lab=vbias}
C {lab_pin.sym} 1100 -530 0 0 {name=l88 lab=grep}
C {lab_pin.sym} 1080 -560 0 0 {name=l89 lab=vss}
T {25 kohm gate feed, pins the gate dc} 1120 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 -560 0 0 {name=RLREP W=1.41 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -590 0 0 {name=l90 lab=vdd}
C {lab_pin.sym} 1200 -530 0 0 {name=l91 lab=frep}
C {lab_pin.sym} 1180 -560 0 0 {name=l92 lab=vss}
T {50 kohm load} 1220 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -560 0 0 {name=CFAREP model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -590 0 0 {name=l93 lab=frep}
C {lab_pin.sym} 1300 -530 0 0 {name=l94 lab=vdd}
T {filter, 1.5 pf with cfb, tau 75 ns} 1320 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -560 0 0 {name=CFBREP model=cap_mim_m3_1 W=19.4 L=19.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 -590 0 0 {name=l95 lab=frep}
C {lab_pin.sym} 1400 -530 0 0 {name=l96 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 900 -350 0 0 {name=MREP L=1 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -350 0 0 {name=l97 lab=grep}
C {lab_pin.sym} 920 -350 0 0 {name=l98 lab=vss}
C {lab_pin.sym} 920 -380 0 0 {name=l99 lab=frep}
C {lab_pin.sym} 920 -320 0 0 {name=l100 lab=vss}
T {4 uA, weak inversion; wl set by offset} 940 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1100 -350 0 0 {name=MTNREP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1080 -350 0 0 {name=l101 lab=pins_on}
C {lab_pin.sym} 1120 -350 0 0 {name=l102 lab=vss}
C {lab_pin.sym} 1120 -380 0 0 {name=l103 lab=vrep}
C {lab_pin.sym} 1120 -320 0 0 {name=l104 lab=frep}
T {pin gate} 1140 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -350 0 0 {name=MTPREP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1230 -350 0 0 {name=l105 lab=pins_b}
C {lab_pin.sym} 1270 -350 0 0 {name=l106 lab=vdd}
C {lab_pin.sym} 1270 -380 0 0 {name=l107 lab=frep}
C {lab_pin.sym} 1270 -320 0 0 {name=l108 lab=vrep}
C {capa.sym} 1400 -350 0 0 {name=CWREP m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 1400 -380 0 0 {name=l109 lab=grep}
C {lab_pin.sym} 1400 -320 0 0 {name=l110 lab=vss}
T {wire estimate: 40 um of met1 at 0.05 fF/um} 1420 -370 0 0 0.2 0.2 {}
C {capa.sym} 200 -200 0 0 {name=CWDRAIN m=1 value=3f footprint=1206 device="ceramic capacitor"}
C {lab_pin.sym} 200 -230 0 0 {name=l111 lab=drain}
C {lab_pin.sym} 200 -170 0 0 {name=l112 lab=vss}
T {wire estimate: 60 um of met1 at 0.05 fF/um} 220 -220 0 0 0.2 0.2 {}
