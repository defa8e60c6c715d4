v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {ipin.sym} -400 80 0 0 {name=p3 lab=clk}
C {ipin.sym} -400 120 0 0 {name=p4 lab=inp}
C {ipin.sym} -400 160 0 0 {name=p5 lab=inn}
C {ipin.sym} -400 200 0 0 {name=p6 lab=thp}
C {ipin.sym} -400 240 0 0 {name=p7 lab=thn}
C {ipin.sym} -400 280 0 0 {name=p8 lab=test_en}
C {opin.sym} -400 320 0 0 {name=p9 lab=q}
T {strongarm with signal and threshold pairs} -400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=1 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=inp}
C {lab_pin.sym} 20 0 0 0 {name=l11 lab=vss}
C {lab_pin.sym} 20 -30 0 0 {name=l12 lab=xl}
C {lab_pin.sym} 20 30 0 0 {name=l13 lab=ss}
T {wl 24 um2 for 3 mV sigma} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=M2 L=1 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 0 0 0 {name=l14 lab=thn_gate}
C {lab_pin.sym} 320 0 0 0 {name=l15 lab=vss}
C {lab_pin.sym} 320 -30 0 0 {name=l16 lab=xl}
C {lab_pin.sym} 320 30 0 0 {name=l17 lab=st}
T {matches m1} 340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 0 0 0 {name=M3 L=1 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 0 0 0 {name=l18 lab=inn}
C {lab_pin.sym} 620 0 0 0 {name=l19 lab=vss}
C {lab_pin.sym} 620 -30 0 0 {name=l20 lab=xr}
C {lab_pin.sym} 620 30 0 0 {name=l21 lab=ss}
T {matches m1} 640 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 900 0 0 0 {name=M4 L=1 W=24 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 0 0 0 {name=l22 lab=thp_gate}
C {lab_pin.sym} 920 0 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 920 -30 0 0 {name=l24 lab=xr}
C {lab_pin.sym} 920 30 0 0 {name=l25 lab=st}
T {matches m1} 940 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MT1 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 200 0 0 {name=l200 lab=vbn}
C {lab_pin.sym} 20 200 0 0 {name=l201 lab=vss}
C {lab_pin.sym} 20 170 0 0 {name=l202 lab=ss}
C {lab_pin.sym} 20 230 0 0 {name=l203 lab=tail}
T {own current per pair, so a pair near vdd keeps its gain} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 200 0 0 {name=MT2 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 200 0 0 {name=l204 lab=vbn}
C {lab_pin.sym} 320 200 0 0 {name=l205 lab=vss}
C {lab_pin.sym} 320 170 0 0 {name=l206 lab=st}
C {lab_pin.sym} 320 230 0 0 {name=l207 lab=tail}
T {matches mt1} 340 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MB L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 400 0 0 {name=l208 lab=vbn}
C {lab_pin.sym} 20 400 0 0 {name=l209 lab=vss}
C {lab_pin.sym} 20 370 0 0 {name=l210 lab=vbn}
C {lab_pin.sym} 20 430 0 0 {name=l211 lab=vss}
T {mirror diode, matches mt1} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 200 400 0 0 {name=RB W=1 L=160 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 370 0 0 {name=l212 lab=bsup}
C {lab_pin.sym} 200 430 0 0 {name=l213 lab=vbn}
C {lab_pin.sym} 180 400 0 0 {name=l214 lab=vss}
T {about 20 uA a pair at tt; less current costs threshold gain} 220 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 200 560 0 0 {name=MBE L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 560 0 0 {name=l215 lab=clear}
C {lab_pin.sym} 220 560 0 0 {name=l216 lab=vdd}
C {lab_pin.sym} 220 530 0 0 {name=l217 lab=vdd}
C {lab_pin.sym} 220 590 0 0 {name=l218 lab=bsup}
T {bias only while test_en is high} 240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 450 400 0 0 {name=M17 L=0.15 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 430 400 0 0 {name=l32 lab=clk}
C {lab_pin.sym} 470 400 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 470 370 0 0 {name=l34 lab=tail}
C {lab_pin.sym} 470 430 0 0 {name=l35 lab=vss}
T {strong switch holds tail near vss} 490 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 -200 0 0 {name=M9 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -200 0 0 {name=l36 lab=outr}
C {lab_pin.sym} 20 -200 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 -230 0 0 {name=l38 lab=outl}
C {lab_pin.sym} 20 -170 0 0 {name=l39 lab=xl}
T {latch pair, l 0.3 trims its offset} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -200 0 0 {name=M10 L=0.3 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -200 0 0 {name=l40 lab=outl}
C {lab_pin.sym} 620 -200 0 0 {name=l41 lab=vss}
C {lab_pin.sym} 620 -230 0 0 {name=l42 lab=outr}
C {lab_pin.sym} 620 -170 0 0 {name=l43 lab=xr}
T {matches m9} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -400 0 0 {name=M11 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -400 0 0 {name=l44 lab=outr}
C {lab_pin.sym} 20 -400 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 20 -430 0 0 {name=l46 lab=vdd}
C {lab_pin.sym} 20 -370 0 0 {name=l47 lab=outl}
T {latch pair, l 0.3 trims its offset} 40 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=M12 L=0.3 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -400 0 0 {name=l48 lab=outl}
C {lab_pin.sym} 620 -400 0 0 {name=l49 lab=vdd}
C {lab_pin.sym} 620 -430 0 0 {name=l50 lab=vdd}
C {lab_pin.sym} 620 -370 0 0 {name=l51 lab=outr}
T {matches m11} 640 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -400 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -400 0 0 {name=l52 lab=clk}
C {lab_pin.sym} 320 -400 0 0 {name=l53 lab=vdd}
C {lab_pin.sym} 320 -430 0 0 {name=l54 lab=vdd}
C {lab_pin.sym} 320 -370 0 0 {name=l55 lab=outl}
T {precharge in 10 ns} 340 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -400 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -400 0 0 {name=l56 lab=clk}
C {lab_pin.sym} 920 -400 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 920 -430 0 0 {name=l58 lab=vdd}
C {lab_pin.sym} 920 -370 0 0 {name=l59 lab=outr}
T {matches m13} 940 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=M15 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -200 0 0 {name=l60 lab=clk}
C {lab_pin.sym} 320 -200 0 0 {name=l61 lab=vdd}
C {lab_pin.sym} 320 -230 0 0 {name=l62 lab=vdd}
C {lab_pin.sym} 320 -170 0 0 {name=l63 lab=xl}
T {restores x before the outputs, no dip into set} 340 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -200 0 0 {name=M16 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 880 -200 0 0 {name=l64 lab=clk}
C {lab_pin.sym} 920 -200 0 0 {name=l65 lab=vdd}
C {lab_pin.sym} 920 -230 0 0 {name=l66 lab=vdd}
C {lab_pin.sym} 920 -170 0 0 {name=l67 lab=xr}
T {matches m15} 940 -220 0 0 0.2 0.2 {}
T {low threshold, ignores precharge dips} 1300 -480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 -400 0 0 {name=M20a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -400 0 0 {name=l68 lab=outl}
C {lab_pin.sym} 1320 -400 0 0 {name=l69 lab=vdd}
C {lab_pin.sym} 1320 -430 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 1320 -370 0 0 {name=l71 lab=set}
C {sky130_fd_pr/nfet_01v8.sym} 1300 -300 0 0 {name=M20b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 -300 0 0 {name=l72 lab=outl}
C {lab_pin.sym} 1320 -300 0 0 {name=l73 lab=vss}
C {lab_pin.sym} 1320 -330 0 0 {name=l74 lab=set}
C {lab_pin.sym} 1320 -270 0 0 {name=l75 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -400 0 0 {name=M21a L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -400 0 0 {name=l76 lab=outr}
C {lab_pin.sym} 1520 -400 0 0 {name=l77 lab=vdd}
C {lab_pin.sym} 1520 -430 0 0 {name=l78 lab=vdd}
C {lab_pin.sym} 1520 -370 0 0 {name=l79 lab=rst}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -300 0 0 {name=M21b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -300 0 0 {name=l80 lab=outr}
C {lab_pin.sym} 1520 -300 0 0 {name=l81 lab=vss}
C {lab_pin.sym} 1520 -330 0 0 {name=l82 lab=rst}
C {lab_pin.sym} 1520 -270 0 0 {name=l83 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 -400 0 0 {name=M22a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -400 0 0 {name=l84 lab=test_en}
C {lab_pin.sym} 1720 -400 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1720 -430 0 0 {name=l86 lab=vdd}
C {lab_pin.sym} 1720 -370 0 0 {name=l87 lab=clear}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -300 0 0 {name=M22b L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 -300 0 0 {name=l88 lab=test_en}
C {lab_pin.sym} 1720 -300 0 0 {name=l89 lab=vss}
C {lab_pin.sym} 1720 -330 0 0 {name=l90 lab=clear}
C {lab_pin.sym} 1720 -270 0 0 {name=l91 lab=vss}
T {clear is high while test_en is low} 1700 -440 0 0 0.2 0.2 {}
T {reset-dominant sr latch} 1300 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 0 0 0 {name=M30 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 0 0 0 {name=l92 lab=rst}
C {lab_pin.sym} 1320 0 0 0 {name=l93 lab=vdd}
C {lab_pin.sym} 1320 -30 0 0 {name=l94 lab=vdd}
C {lab_pin.sym} 1320 30 0 0 {name=l95 lab=qp1}
T {three in series, 1.5 um} 1340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 100 0 0 {name=M31 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 100 0 0 {name=l96 lab=clear}
C {lab_pin.sym} 1320 100 0 0 {name=l97 lab=vdd}
C {lab_pin.sym} 1320 70 0 0 {name=l98 lab=qp1}
C {lab_pin.sym} 1320 130 0 0 {name=l99 lab=qp2}
C {sky130_fd_pr/pfet_01v8.sym} 1300 200 0 0 {name=M32 L=0.15 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 200 0 0 {name=l100 lab=qbi}
C {lab_pin.sym} 1320 200 0 0 {name=l101 lab=vdd}
C {lab_pin.sym} 1320 170 0 0 {name=l102 lab=qp2}
C {lab_pin.sym} 1320 230 0 0 {name=l103 lab=qi}
C {sky130_fd_pr/nfet_01v8.sym} 1500 0 0 0 {name=M33 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 0 0 0 {name=l104 lab=rst}
C {lab_pin.sym} 1520 0 0 0 {name=l105 lab=vss}
C {lab_pin.sym} 1520 -30 0 0 {name=l106 lab=qi}
C {lab_pin.sym} 1520 30 0 0 {name=l107 lab=vss}
T {minimum logic} 1540 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 100 0 0 {name=M34 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 100 0 0 {name=l108 lab=clear}
C {lab_pin.sym} 1520 100 0 0 {name=l109 lab=vss}
C {lab_pin.sym} 1520 70 0 0 {name=l110 lab=qi}
C {lab_pin.sym} 1520 130 0 0 {name=l111 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1500 200 0 0 {name=M35 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 200 0 0 {name=l112 lab=qbi}
C {lab_pin.sym} 1520 200 0 0 {name=l113 lab=vss}
C {lab_pin.sym} 1520 170 0 0 {name=l114 lab=qi}
C {lab_pin.sym} 1520 230 0 0 {name=l115 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 0 0 0 {name=M36 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 0 0 0 {name=l116 lab=set}
C {lab_pin.sym} 1720 0 0 0 {name=l117 lab=vdd}
C {lab_pin.sym} 1720 -30 0 0 {name=l118 lab=vdd}
C {lab_pin.sym} 1720 30 0 0 {name=l119 lab=qp3}
T {two in series, 1 um} 1740 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 100 0 0 {name=M37 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1680 100 0 0 {name=l120 lab=qi}
C {lab_pin.sym} 1720 100 0 0 {name=l121 lab=vdd}
C {lab_pin.sym} 1720 70 0 0 {name=l122 lab=qp3}
C {lab_pin.sym} 1720 130 0 0 {name=l123 lab=qbi}
C {sky130_fd_pr/nfet_01v8.sym} 1900 0 0 0 {name=M38 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 0 0 0 {name=l124 lab=set}
C {lab_pin.sym} 1920 0 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 1920 -30 0 0 {name=l126 lab=qbi}
C {lab_pin.sym} 1920 30 0 0 {name=l127 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 100 0 0 {name=M39 L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1880 100 0 0 {name=l128 lab=qi}
C {lab_pin.sym} 1920 100 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 1920 70 0 0 {name=l130 lab=qbi}
C {lab_pin.sym} 1920 130 0 0 {name=l131 lab=vss}
T {output buffer, drives the sequencer input} 1300 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 400 0 0 {name=M40a L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 400 0 0 {name=l132 lab=qi}
C {lab_pin.sym} 1320 400 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1320 370 0 0 {name=l134 lab=vdd}
C {lab_pin.sym} 1320 430 0 0 {name=l135 lab=qib}
C {sky130_fd_pr/nfet_01v8.sym} 1300 500 0 0 {name=M40b L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1280 500 0 0 {name=l136 lab=qi}
C {lab_pin.sym} 1320 500 0 0 {name=l137 lab=vss}
C {lab_pin.sym} 1320 470 0 0 {name=l138 lab=qib}
C {lab_pin.sym} 1320 530 0 0 {name=l139 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1500 400 0 0 {name=M41a L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 400 0 0 {name=l140 lab=qib}
C {lab_pin.sym} 1520 400 0 0 {name=l141 lab=vdd}
C {lab_pin.sym} 1520 370 0 0 {name=l142 lab=vdd}
C {lab_pin.sym} 1520 430 0 0 {name=l143 lab=q}
C {sky130_fd_pr/nfet_01v8.sym} 1500 500 0 0 {name=M41b L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 500 0 0 {name=l144 lab=qib}
C {lab_pin.sym} 1520 500 0 0 {name=l145 lab=vss}
C {lab_pin.sym} 1520 470 0 0 {name=l146 lab=q}
C {lab_pin.sym} 1520 530 0 0 {name=l147 lab=vss}
T {threshold inputs behind a copy of the detector's load and filter, so both pairs take the same kick} 0 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 640 0 0 {name=RTHP0 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 610 0 0 {name=l301 lab=thp}
C {lab_pin.sym} 0 670 0 0 {name=l302 lab=thp_m1}
C {lab_pin.sym} -20 640 0 0 {name=l303 lab=vss}
T {same units as the detector load} 20 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 100 640 0 0 {name=RTHP1 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 610 0 0 {name=l304 lab=thp_m1}
C {lab_pin.sym} 100 670 0 0 {name=l305 lab=thp_m2}
C {lab_pin.sym} 80 640 0 0 {name=l306 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 640 0 0 {name=RTHP2 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 610 0 0 {name=l307 lab=thp_m2}
C {lab_pin.sym} 200 670 0 0 {name=l308 lab=thp_gate}
C {lab_pin.sym} 180 640 0 0 {name=l309 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 640 0 0 {name=CTHPA model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 610 0 0 {name=l310 lab=thp_gate}
C {lab_pin.sym} 300 670 0 0 {name=l311 lab=vdd}
T {same as the detector filter} 320 620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 640 0 0 {name=CTHPB model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 610 0 0 {name=l312 lab=thp_gate}
C {lab_pin.sym} 400 670 0 0 {name=l313 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 0 800 0 0 {name=RTHN0 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 770 0 0 {name=l314 lab=thn}
C {lab_pin.sym} 0 830 0 0 {name=l315 lab=thn_m1}
C {lab_pin.sym} -20 800 0 0 {name=l316 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 100 800 0 0 {name=RTHN1 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 100 770 0 0 {name=l317 lab=thn_m1}
C {lab_pin.sym} 100 830 0 0 {name=l318 lab=thn_m2}
C {lab_pin.sym} 80 800 0 0 {name=l319 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 200 800 0 0 {name=RTHN2 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 770 0 0 {name=l320 lab=thn_m2}
C {lab_pin.sym} 200 830 0 0 {name=l321 lab=thn_gate}
C {lab_pin.sym} 180 800 0 0 {name=l322 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 800 0 0 {name=CTHNA model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 770 0 0 {name=l323 lab=thn_gate}
C {lab_pin.sym} 300 830 0 0 {name=l324 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 800 0 0 {name=CTHNB model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 770 0 0 {name=l325 lab=thn_gate}
C {lab_pin.sym} 400 830 0 0 {name=l326 lab=vdd}
