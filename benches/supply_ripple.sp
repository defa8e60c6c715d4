ikalna supply ripple at zero input, test mode with the pins on
.include ../cells/ikalna_ind.spice
.include ../cells/ikalna_lna.spice
.include ../cells/ikalna.spice
.include reference.spice

* klu solves the same equations about a fifth faster than the default solver
.options klu

* supply with 30 mv peak of 50 mhz ripple, switched off for the reference run
vsup vdd_src 0 {vdd}
vripple vdd_src vdd_ripple sin(0 30m 50meg)
rsup vdd_ripple vdd 0.1
xref vdd iref pd bench_iref

* tester idle: tport, rfin and rfout each in 50 ohm
rtp tport 0 50
rterm rfin 0 50
rload rfout 0 50

* zero-reading hold state: test mode, both steps off, pins on
vpd pd 0 0
vten test_en 0 {vdd}
vahi att_hi 0 0
valo att_lo 0 0
vstb strobe 0 0
vpon pins_on 0 {vdd}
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
save v(vdet) v(vrep) v(xdut.fdet) v(xdut.frep) v(iref) v(vdd)

* the tester line (20 pf behind the detector load) settles with a time constant of about 3.5 us,
* so the levels are read over the last 50 ripple periods of 12 us
tran 200p 12u 0 200p
let pins = v(vrep) - v(vdet)
let filters = v(xdut.frep) - v(xdut.fdet)
meas tran pins_ripple avg pins from=11u to=12u
meas tran filters_ripple avg filters from=11u to=12u
meas tran vdd_pp pp v(vdd) from=11u to=12u
meas tran v_iref avg v(iref) from=11u to=12u


* without the ripple the circuit rests at its operating point, from which the ripple run starts
op
let pins_clean = v(vrep) - v(vdet)
let filters_clean = v(xdut.frep) - v(xdut.fdet)
* the ripple run's figures stay in its own plot, tran1
let ripple_shift_mv = (tran1.pins_ripple - pins_clean) * 1000
let filter_shift_mv = (tran1.filters_ripple - filters_clean) * 1000
let vdd_ripple_mv = tran1.vdd_pp * 1000
let v_iref = tran1.v_iref
echo "ripple_shift_mv = $&ripple_shift_mv"
echo "filter_shift_mv = $&filter_shift_mv"
echo "vdd_ripple_mv = $&vdd_ripple_mv"
echo "v_iref = $&v_iref"
.endc
.end
