* lna: pair, bias, off-core inductors and mim

.subckt ikalna_lna vdd vss rfin rfout drain iref pd
xpair drain gate1 s1 gate2 vss ikalna_pair
xbias vdd vss iref pd g1 vg2 ikalna_bias

* drawn gate resistance, which neither the device model nor the extraction carries. Fingers of
* 20 squares at 48.2 ohm, contacted at both ends, give 1.6 ohm over 50; the 152 ohm poly contacts
* (two a bar end), the poly beyond the diffusion, li and the met1 buses of the drawing add the rest
rg1 g1 gate1 5.6 noisy=1
* m2 has narrower buses
rg2 vg2 gate2 7.5 noisy=1

* input match
* cin: four 27 um squares, 6 pf, 4 ohm of reactance at 2.44 ghz
xcin1 rfin n1 sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1
xcin2 rfin n1 sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1
xcin3 rfin n1 sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1
xcin4 rfin n1 sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1
xlg n1 g1 ikalna_ind l=6n
* cex: 450 ff beside cgs, so lg + ls resonates at 6.8 nh
xcex g1 s1 sky130_fd_pr__cap_mim_m3_1 W=14.85 L=14.85 MF=1
xls s1 vss ikalna_ind l=0.8n

* drain tank and output match
xld vdd drain ikalna_ind l=8n
* cout: 0.35 pf, steps the 50 ohm load up to about 600 ohm at the drain
xcout drain rfout sky130_fd_pr__cap_mim_m3_1 W=13.08 L=13.08 MF=1
xlout rfout vss ikalna_ind l=12n

* bias decoupling, 3 pf each
xcg1a iref vss sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1
xcg1b iref vss sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1
xcg2a vg2 vss sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1
xcg2b vg2 vss sky130_fd_pr__cap_mim_m3_1 W=27.2 L=27.2 MF=1
.ends ikalna_lna
