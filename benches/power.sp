ikalna supply power, normal operation
.include ../cells/ikalna_ind.spice
.include ../cells/ikalna_lna.spice
.include ../cells/ikalna.spice
.include reference.spice

* the reference current counts, the tester's diode branch does not
rs rfin 0 50
rl rfout 0 50
rtp tport 0 50
xref vdd iref pd bench_iref
vpd pd 0 0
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
meas tran vsup avg v(vdd) from=200n to=300n
let p_mw = -idd*vsup*1000
echo "p_mw = $&p_mw"
meas tran v_iref avg v(iref) from=200n to=300n
meas tran vdd_avg avg v(vdd) from=200n to=300n
let iref_headroom_v = vdd_avg - v_iref
echo "v_iref = $&v_iref"
echo "iref_headroom_v = $&iref_headroom_v"
.endc
.end
