ikalna detector level at the 11 db point
.include ../cells/ikalna_ind.spice
.include ../cells/ikalna_lna.spice
.include ../cells/ikalna.spice
.include reference.spice

* klu solves the same equations about a fifth faster than the default solver
.options klu

* test mode with both steps off; the tone reaches rfin from 50 ohm
vdd vdd 0 {vdd}
xref vdd iref pd bench_iref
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
vpon pins_on 0 0

* one strobe after the level is read, driven as the sequencer's flop drives it, to follow the
* comparator's kick on the filter nodes up to the next decision 30 clock cycles later
vstb strobe_src 0 pwl(0 0 660n 0 660.2n {vdd} 680n {vdd} 680.2n 0)
rstb strobe_src strobe 1k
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

* source level for -19 dbm into the load, from the small-signal gain in test mode
ac lin 3 2.43e9 2.45e9
let gain = mag(v(rfout)[1])
let amp = sqrt(2*50*1.2589e-5) / gain
echo "source amplitude $&amp V for gain $&gain"
alter @vs[sin] = [ 0 $&amp 2.44e9 ]

save v(rfout) i(vload) v(xdut.fdet) v(xdut.frep) v(xdut.xdet.gsig) v(iref) v(vdd)
tran 16p 1.28u 0 16p
let dv = v(xdut.frep) - v(xdut.fdet)
let pload = v(rfout) * i(vload)
meas tran dv_early find dv at=540n
meas tran dv_late find dv at=640n
meas tran pavg avg pload from=540n to=640n
meas tran tap_max max v(xdut.xdet.gsig) from=620n to=640n
meas tran tap_min min v(xdut.xdet.gsig) from=620n to=640n

* the level must have settled: under 1% change over the last 100 ns
let drift = abs(dv_late - dv_early) / abs(dv_late)
if drift gt 0.01
  echo "detector not settled: drift $&drift"
  quit 1
end
let dv_11db_mv = dv_late * 1000
let p_rfout_dbm = 10 * log10(pavg * 1000)
let tap_mv = (tap_max - tap_min) / 2 * 1000
echo "dv_11db_mv = $&dv_11db_mv"
echo "p_rfout_dbm = $&p_rfout_dbm"
echo "tap_mv = $&tap_mv"

* carrier ripple at the decision, peak to peak over the last 10 ns before the strobe
meas tran dv_max max dv from=630n to=640n
meas tran dv_min min dv from=630n to=640n
let ripple_mv = (dv_max - dv_min) * 1000
echo "ripple_mv = $&ripple_mv"

* strobe kick: largest pull while the strobe is high, and what is left 600 ns after it falls,
* both against the level averaged over ten carrier periods
meas tran kick_max max dv from=660n to=700n
meas tran kick_min min dv from=660n to=700n
meas tran dv_before avg dv from=635.902n to=640n
meas tran dv_next avg dv from=1275.902n to=1280n
let kick_mv = max(abs(kick_max - dv_before), abs(kick_min - dv_before)) * 1000
let kick_residual_mv = (dv_next - dv_before) * 1000
echo "kick_mv = $&kick_mv"
echo "kick_residual_mv = $&kick_residual_mv"
meas tran v_iref avg v(iref) from=540n to=640n
meas tran vdd_avg avg v(vdd) from=540n to=640n
let iref_headroom_v = vdd_avg - v_iref
echo "v_iref = $&v_iref"
echo "iref_headroom_v = $&iref_headroom_v"
.endc
.end
