ikalna s-parameters, normal operation
.include ../cells/ikalna_ind.spice
.include ../cells/ikalna_lna.spice
.include ../cells/ikalna.spice
.include reference.spice

* ports: 50 ohm, rfin and rfout
v1 rfin 0 dc 0 ac 1 portnum 1 z0 50
v2 rfout 0 dc 0 ac 0 portnum 2 z0 50

* normal operation: pd and the test controls low
vdd vdd 0 {vdd}
xref vdd iref pd bench_iref
vpd pd 0 0
vten test_en 0 0
vahi att_hi 0 0
valo att_lo 0 0
vstb strobe 0 0
vpon pins_on 0 0
vthp vthp 0 {vdd-0.25}
vthn vthn 0 {vdd-0.31}
rtp tport 0 50
rdet vdet 0 10meg
cdet vdet 0 20p
rrep vrep 0 10meg
crep vrep 0 20p
cq cmp_q 0 5f

xdut vdd 0 rfin rfout tport iref pd test_en att_hi att_lo strobe pins_on cmp_q vthp vthn vdet vrep ikalna

* drain impedance probe, off during the sweep
iprobe 0 xdut.drain dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let iref_headroom_v = v(vdd) - v(iref)
let v_iref = v(iref)
echo "v_iref = $&v_iref"
echo "iref_headroom_v = $&iref_headroom_v"
sp dec 50 1e8 1e10
let re_s11 = real(s_1_1)
let im_s11 = imag(s_1_1)
let re_s21 = real(s_2_1)
let im_s21 = imag(s_2_1)
let re_s12 = real(s_1_2)
let im_s12 = imag(s_1_2)
let re_s22 = real(s_2_2)
let im_s22 = imag(s_2_2)
wrdata sparam_wide.txt re_s11 im_s11 re_s21 im_s21 re_s12 im_s12 re_s22 im_s22
sp lin 33 2.40e9 2.48e9
let re_s11 = real(s_1_1)
let im_s11 = imag(s_1_1)
let re_s21 = real(s_2_1)
let im_s21 = imag(s_2_1)
let re_s12 = real(s_1_2)
let im_s12 = imag(s_1_2)
let re_s22 = real(s_2_2)
let im_s22 = imag(s_2_2)
wrdata sparam_band.txt re_s11 im_s11 re_s21 im_s21 re_s12 im_s12 re_s22 im_s22
alter v1 ac = 0
alter iprobe ac = 1
ac lin 33 2.40e9 2.48e9
let re_zd = real(v(xdut.drain))
let im_zd = imag(v(xdut.drain))
wrdata sparam_drain.txt re_zd im_zd
.endc
.end
