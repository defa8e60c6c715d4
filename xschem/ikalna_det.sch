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
T {reference: the signal gates sit roff below the diode, so their current rises with temperature and offsets the fall of the gain with n ut} -400 -360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} -400 -300 0 0 {name=MREN L=0.15 W=4 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -300 0 0 {name=l201 lab=en_b}
C {lab_pin.sym} -380 -300 0 0 {name=l202 lab=vdd}
C {lab_pin.sym} -380 -330 0 0 {name=l203 lab=vdd}
C {lab_pin.sym} -380 -270 0 0 {name=l204 lab=reftop}
T {ron under 2% of rref} -360 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -250 -300 0 0 {name=RREF W=1.41 L=214 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -250 -330 0 0 {name=l205 lab=reftop}
C {lab_pin.sym} -250 -270 0 0 {name=l206 lab=vref}
C {lab_pin.sym} -270 -300 0 0 {name=l207 lab=vss}
T {50 kohm, about 25 ua at 1.8 v} -230 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -100 -300 0 0 {name=ROFF W=1.41 L=18 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -100 -330 0 0 {name=l208 lab=vref}
C {lab_pin.sym} -100 -270 0 0 {name=l209 lab=vbias}
C {lab_pin.sym} -120 -300 0 0 {name=l210 lab=vss}
T {about 110 mv at 27 c; sets the temperature slope} -80 -320 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -400 -150 0 0 {name=MREF0 L=1 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -420 -150 0 0 {name=l211 lab=vref}
C {lab_pin.sym} -380 -150 0 0 {name=l212 lab=vss}
C {lab_pin.sym} -380 -180 0 0 {name=l213 lab=vbias}
C {lab_pin.sym} -380 -120 0 0 {name=l214 lab=vss}
T {three units of the signal device; with roff they set its current} -360 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} -250 -150 0 0 {name=MREF1 L=1 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -270 -150 0 0 {name=l215 lab=vref}
C {lab_pin.sym} -230 -150 0 0 {name=l216 lab=vss}
C {lab_pin.sym} -230 -180 0 0 {name=l217 lab=vbias}
C {lab_pin.sym} -230 -120 0 0 {name=l218 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} -100 -150 0 0 {name=MREF2 L=1 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -120 -150 0 0 {name=l219 lab=vref}
C {lab_pin.sym} -80 -150 0 0 {name=l220 lab=vss}
C {lab_pin.sym} -80 -180 0 0 {name=l221 lab=vbias}
C {lab_pin.sym} -80 -120 0 0 {name=l222 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 50 -150 0 0 {name=CBIAS model=cap_mim_m3_1 W=22.4 L=22.4 MF=1 spiceprefix=X}
C {lab_pin.sym} 50 -180 0 0 {name=l223 lab=vbias}
C {lab_pin.sym} 50 -120 0 0 {name=l224 lab=vss}
T {1 pf, keeps tap rf off the diode} 70 -170 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 50 -30 0 0 {name=MDIS L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 30 -30 0 0 {name=l225 lab=en_b}
C {lab_pin.sym} 70 -30 0 0 {name=l226 lab=vss}
C {lab_pin.sym} 70 -60 0 0 {name=l227 lab=vbias}
C {lab_pin.sym} 70 0 0 0 {name=l228 lab=vss}
T {holds gates low when off} 90 -50 0 0 0.2 0.2 {}
T {signal device} 300 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 -560 0 0 {name=CCSIG model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 300 -590 0 0 {name=l229 lab=drain}
C {lab_pin.sym} 300 -530 0 0 {name=l230 lab=gsig}
T {tap, about 0.46 of drain with gate cap} 320 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -560 0 0 {name=CSHSIG model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -590 0 0 {name=l231 lab=gsig}
C {lab_pin.sym} 400 -530 0 0 {name=l232 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 500 -560 0 0 {name=RBSIG W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 500 -590 0 0 {name=l233 lab=vbias}
C {lab_pin.sym} 500 -530 0 0 {name=l234 lab=gsig}
C {lab_pin.sym} 480 -560 0 0 {name=l235 lab=vss}
T {25 kohm gate feed, pins the gate dc} 520 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 600 -560 0 0 {name=RLSIG0 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 -590 0 0 {name=l236 lab=vdd}
C {lab_pin.sym} 600 -530 0 0 {name=l237 lab=fdetm1}
C {lab_pin.sym} 580 -560 0 0 {name=l238 lab=vss}
T {load, three 56 kohm units} 620 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 -560 0 0 {name=RLSIG1 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 -590 0 0 {name=l239 lab=fdetm1}
C {lab_pin.sym} 700 -530 0 0 {name=l240 lab=fdetm2}
C {lab_pin.sym} 680 -560 0 0 {name=l241 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 -560 0 0 {name=RLSIG2 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -590 0 0 {name=l242 lab=fdetm2}
C {lab_pin.sym} 800 -530 0 0 {name=l243 lab=fdet}
C {lab_pin.sym} 780 -560 0 0 {name=l244 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 -560 0 0 {name=CFASIG model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 900 -590 0 0 {name=l245 lab=fdet}
C {lab_pin.sym} 900 -530 0 0 {name=l246 lab=vdd}
T {filter, 0.36 pf with cfb, tau about 90 ns with the comparator gate} 920 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 -560 0 0 {name=CFBSIG model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1000 -590 0 0 {name=l247 lab=fdet}
C {lab_pin.sym} 1000 -530 0 0 {name=l248 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 300 -350 0 0 {name=MSIG L=1 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 280 -350 0 0 {name=l249 lab=gsig}
C {lab_pin.sym} 320 -350 0 0 {name=l250 lab=vss}
C {lab_pin.sym} 320 -380 0 0 {name=l251 lab=dsig}
C {lab_pin.sym} 320 -320 0 0 {name=l252 lab=vss}
T {0.5 to 1.2 ua, weak inversion; wl set by offset} 340 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 450 -350 0 0 {name=RISOSIG W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 -380 0 0 {name=l253 lab=fdet}
C {lab_pin.sym} 450 -320 0 0 {name=l254 lab=dsig}
C {lab_pin.sym} 430 -350 0 0 {name=l255 lab=vss}
T {100 kohm keeps gate feedthrough off the filter} 470 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 600 -350 0 0 {name=MTNSIG L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -350 0 0 {name=l256 lab=pins_on}
C {lab_pin.sym} 620 -350 0 0 {name=l257 lab=vss}
C {lab_pin.sym} 620 -380 0 0 {name=l258 lab=vdet}
C {lab_pin.sym} 620 -320 0 0 {name=l259 lab=fdet}
T {pin gate} 640 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 750 -350 0 0 {name=MTPSIG L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 730 -350 0 0 {name=l260 lab=pins_b}
C {lab_pin.sym} 770 -350 0 0 {name=l261 lab=vdd}
C {lab_pin.sym} 770 -380 0 0 {name=l262 lab=fdet}
C {lab_pin.sym} 770 -320 0 0 {name=l263 lab=vdet}
T {idle replica, tap top plate at vdd like the drain at low frequency} 1200 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 -560 0 0 {name=CCREP model=cap_mim_m3_1 W=10.5 L=10.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -590 0 0 {name=l266 lab=vdd}
C {lab_pin.sym} 1200 -530 0 0 {name=l267 lab=grep}
T {tap, about 0.46 of drain with gate cap} 1220 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 -560 0 0 {name=CSHREP model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {lab_pin.sym} 1300 -590 0 0 {name=l268 lab=grep}
C {lab_pin.sym} 1300 -530 0 0 {name=l269 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 -560 0 0 {name=RBREP W=0.35 L=25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 -590 0 0 {name=l270 lab=vbias}
C {lab_pin.sym} 1400 -530 0 0 {name=l271 lab=grep}
C {lab_pin.sym} 1380 -560 0 0 {name=l272 lab=vss}
T {25 kohm gate feed, pins the gate dc} 1420 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1500 -560 0 0 {name=RLREP0 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1500 -590 0 0 {name=l273 lab=vdd}
C {lab_pin.sym} 1500 -530 0 0 {name=l274 lab=frepm1}
C {lab_pin.sym} 1480 -560 0 0 {name=l275 lab=vss}
T {load, three 56 kohm units} 1520 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 -560 0 0 {name=RLREP1 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -590 0 0 {name=l276 lab=frepm1}
C {lab_pin.sym} 1600 -530 0 0 {name=l277 lab=frepm2}
C {lab_pin.sym} 1580 -560 0 0 {name=l278 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1700 -560 0 0 {name=RLREP2 W=1.41 L=240 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1700 -590 0 0 {name=l279 lab=frepm2}
C {lab_pin.sym} 1700 -530 0 0 {name=l280 lab=frep}
C {lab_pin.sym} 1680 -560 0 0 {name=l281 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1800 -560 0 0 {name=CFAREP model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1800 -590 0 0 {name=l282 lab=frep}
C {lab_pin.sym} 1800 -530 0 0 {name=l283 lab=vdd}
T {filter, 0.36 pf with cfb, tau about 90 ns with the comparator gate} 1820 -580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 -560 0 0 {name=CFBREP model=cap_mim_m3_1 W=9.5 L=9.5 MF=1 spiceprefix=X}
C {lab_pin.sym} 1900 -590 0 0 {name=l284 lab=frep}
C {lab_pin.sym} 1900 -530 0 0 {name=l285 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -350 0 0 {name=MREP L=1 W=60 nf=6 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1180 -350 0 0 {name=l286 lab=grep}
C {lab_pin.sym} 1220 -350 0 0 {name=l287 lab=vss}
C {lab_pin.sym} 1220 -380 0 0 {name=l288 lab=drep}
C {lab_pin.sym} 1220 -320 0 0 {name=l289 lab=vss}
T {0.5 to 1.2 ua, weak inversion; wl set by offset} 1240 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1350 -350 0 0 {name=RISOREP W=0.35 L=100 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1350 -380 0 0 {name=l290 lab=frep}
C {lab_pin.sym} 1350 -320 0 0 {name=l291 lab=drep}
C {lab_pin.sym} 1330 -350 0 0 {name=l292 lab=vss}
T {100 kohm keeps gate feedthrough off the filter} 1370 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -350 0 0 {name=MTNREP L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1480 -350 0 0 {name=l293 lab=pins_on}
C {lab_pin.sym} 1520 -350 0 0 {name=l294 lab=vss}
C {lab_pin.sym} 1520 -380 0 0 {name=l295 lab=vrep}
C {lab_pin.sym} 1520 -320 0 0 {name=l296 lab=frep}
T {pin gate} 1540 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1650 -350 0 0 {name=MTPREP L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1630 -350 0 0 {name=l297 lab=pins_b}
C {lab_pin.sym} 1670 -350 0 0 {name=l298 lab=vdd}
C {lab_pin.sym} 1670 -380 0 0 {name=l299 lab=frep}
C {lab_pin.sym} 1670 -320 0 0 {name=l300 lab=vrep}
