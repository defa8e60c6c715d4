ikalna_bias mirror output at 100 uA of reference
.include ../cells/ikalna_ind.spice
.include reference.spice

vdd vdd 0 {vdd}
xref vdd refout pd bench_iref
vsense refout iref 0

* pd low through a buffer's output resistance
vpd pdin 0 0
rpd pdin pd 1k

xdut vdd 0 iref pd g1 vg2 ikalna_bias

* m1 and m2 stand-ins, so that m1's drain sits at the cascode node's own level at each corner
xm1 cascode g1 source 0 sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08
xm2 drain vg2 cascode 0 sky130_fd_pr__nfet_01v8 l=0.15 w=150 nf=50 ad=21.75 as=22.62 pd=164.5 ps=171.08
xls source 0 ikalna_ind l=0.8n
xld supply drain ikalna_ind l=8n
vdrain supply 0 {vdd}

* vg2 bypass
xcg2 vg2 0 sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=1

.control
set num_threads=1
op
let iout_ma = -i(vdrain) * 1000
let iref_ua = i(vsense) * 1e6
let ratio = iout_ma / iref_ua * 1000
let v_iref = v(iref)
let iref_headroom_v = v(vdd) - v(iref)
let v_cascode = v(cascode)
echo "iout_ma = $&iout_ma"
echo "iref_ua = $&iref_ua"
echo "ratio = $&ratio"
echo "v_iref = $&v_iref"
echo "iref_headroom_v = $&iref_headroom_v"
echo "v_cascode = $&v_cascode"
.endc
.end
