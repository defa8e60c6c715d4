ikalna detector output at zero input
.include ../cells/ikalna_ind.spice
.include ../cells/ikalna_lna.spice
.include ../cells/ikalna.spice

* test mode with both steps off; the tone reaches rfin from 50 ohm
vdd vdd 0 {vdd}
iref vdd iref 100u
vs src 0 dc 0 ac 1 sin(0 0 2.44e9)
rs src rfin 50
rtp tport 0 50

* rfout load with its current sensed, so the delivered power is v times i
rload rfout sense 50
vload sense 0 0

vpd pd 0 0
vten test_en 0 {vdd}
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
save v(xdut.fdet) v(xdut.frep)
tran 1n 640n 0 1n
let dv = v(xdut.frep) - v(xdut.fdet)
meas tran dv_late find dv at=640n
let dv0_mv = dv_late * 1000
echo "dv0_mv = $&dv0_mv"
.endc
.end
