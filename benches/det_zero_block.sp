ikalna_det zero-input offset of the detector alone
.include ../cells/ikalna_ind.spice

vdd vdd 0 {vdd}

* drain pin: the load inductor's dc path from vdd, no tone
rdrain vdd feed 50
xld feed drain ikalna_ind l=8n

* enable and pin gates on, through a buffer's output resistance
ven en_src 0 {vdd}
ren en_src en 1k
vpon pins_src 0 {vdd}
rpon pins_src pins_on 1k

* tester lines
rdet vdet 0 10meg
cdet vdet 0 20p
rrep vrep 0 10meg
crep vrep 0 20p

xdut vdd 0 drain en pins_on fdet frep vdet vrep ikalna_det

.control
set num_threads=1
save v(fdet) v(frep) v(vdet) v(vrep)
tran 10n 20u
let dv = v(frep) - v(fdet)
meas tran dv_early find dv at=15u
meas tran dv_late find dv at=20u
meas tran fdet_late find v(fdet) at=20u

* settled: under 10 uV of change over the last 5 us
let drift = abs(dv_late - dv_early)
if drift gt 10e-6
  echo "detector not settled: drift $&drift"
  quit 1
end
let dv0_mv = dv_late * 1000
let fdet_v = fdet_late
echo "dv0_mv = $&dv0_mv"
echo "fdet_v = $&fdet_v"
.endc
.end
