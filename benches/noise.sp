ikalna noise figure at 2.44 ghz
.include ../cells/ikalna_ind.spice
.include ../cells/ikalna_lna.spice
.include ../cells/ikalna.spice
.include reference.spice

* source and load noiseless; rf.py adds the source's 290 k, so nf is not read low when hot
vs src 0 dc 0 ac 1
rs src rfin 50 noisy=0
rl rfout 0 50 noisy=0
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
set wr_singlescale
set wr_vecnames
op
let iref_headroom_v = v(vdd) - v(iref)
let v_iref = v(iref)
echo "v_iref = $&v_iref"
echo "iref_headroom_v = $&iref_headroom_v"
* wide for the datasheet curve; the row reads 2.44 ghz, a point of the grid
noise v(rfout) vs lin 46 2.0e9 2.9e9
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
