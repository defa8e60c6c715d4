ikalna power-down current
.include ../cells/ikalna_ind.spice
.include ../cells/ikalna_lna.spice
.include ../cells/ikalna.spice
.include reference.spice

* pd high and the bench reference off
rs rfin 0 50
rl rfout 0 50
rtp tport 0 50
xref vdd iref pd bench_iref
vpd pd 0 {vdd}
vdd vdd 0 {vdd}
vten test_en 0 0
vahi att_hi 0 0
valo att_lo 0 0
vstb strobe 0 0
vpon pins_on 0 0
vthp vthp 0 {vdd-0.25}
vthn vthn 0 {vdd-0.31}
rdet vdet 0 10meg
cdet vdet 0 20p
rrep vrep 0 10meg
crep vrep 0 20p
cq cmp_q 0 5f

xdut vdd 0 rfin rfout tport iref pd test_en att_hi att_lo strobe pins_on cmp_q vthp vthn vdet vrep ikalna

.control
set num_threads=1
tran 1n 300n
meas tran idd avg i(vdd) from=200n to=300n
let idd_ua = -idd*1e6
echo "idd_ua = $&idd_ua"
meas tran v_iref avg v(iref) from=200n to=300n
echo "v_iref = $&v_iref"
.endc
.end
