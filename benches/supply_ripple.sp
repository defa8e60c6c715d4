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
* so the shift is taken as the end of a one-pole settling through three window means 1 us apart
tran 200p 3.2u 0 200p
let pins = v(vrep) - v(vdet)
let filters = v(xdut.frep) - v(xdut.fdet)
meas tran pins_1 avg pins from=1.0u to=1.2u
meas tran pins_2 avg pins from=2.0u to=2.2u
meas tran pins_3 avg pins from=3.0u to=3.2u
meas tran filters_1 avg filters from=1.0u to=1.2u
meas tran filters_2 avg filters from=2.0u to=2.2u
meas tran filters_3 avg filters from=3.0u to=3.2u
meas tran vdd_pp pp v(vdd) from=3.0u to=3.2u
meas tran v_iref avg v(iref) from=3.0u to=3.2u

* without the ripple the circuit rests at its operating point, from which the ripple run starts
op
let pins_clean = v(vrep) - v(vdet)
let filters_clean = v(xdut.frep) - v(xdut.fdet)

* steps under 1 uV are the solver's own wander and count as settled
let rate = 0
let settled = 1
let pins_ripple = tran1.pins_3
let step_a = tran1.pins_2 - tran1.pins_1
let step_b = tran1.pins_3 - tran1.pins_2
if abs(step_a) gt 1e-6
  let rate = step_b / step_a
  if rate le 0
    let settled = 0
  end
  if rate ge 0.95
    let settled = 0
  end
  if settled eq 1
    let pins_ripple = tran1.pins_3 + step_b * rate / (1 - rate)
  end
end
let filters_ripple = tran1.filters_3
let step_a = tran1.filters_2 - tran1.filters_1
let step_b = tran1.filters_3 - tran1.filters_2
if abs(step_a) gt 1e-6
  let rate = step_b / step_a
  if rate le 0
    let settled = 0
  end
  if rate ge 0.95
    let settled = 0
  end
  if settled eq 1
    let filters_ripple = tran1.filters_3 + step_b * rate / (1 - rate)
  end
end
if settled eq 0
  echo "failed: the shift does not settle as one pole"
  quit 1
end

* the ripple run's figures stay in its own plot, tran1
let ripple_shift_mv = (pins_ripple - pins_clean) * 1000
let filter_shift_mv = (filters_ripple - filters_clean) * 1000
let vdd_ripple_mv = tran1.vdd_pp * 1000
let v_iref = tran1.v_iref
echo "ripple_shift_mv = $&ripple_shift_mv"
echo "filter_shift_mv = $&filter_shift_mv"
echo "vdd_ripple_mv = $&vdd_ripple_mv"
echo "v_iref = $&v_iref"
.endc
.end
