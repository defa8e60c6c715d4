ikalna_att step loss, isolation and off-state load at rfin
.include ../cells/ikalna_ind.spice
.include ../cells/ikalna_lna.spice
.include ../cells/ikalna.spice
.include reference.spice

* steps: hi, lo, off
.subckt stage tp rf vdd params: hi_level=0 lo_level=0
vs src 0 dc 0 ac 1
rs src tp 50
rterm rf 0 50
rlna rf 0 50
vhi hi_drive 0 {hi_level}
rhi hi_drive hi 500
vlo lo_drive 0 {lo_level}
rlo lo_drive lo 500
xatt vdd 0 tp rf hi lo ikalna_att
.ends

* whole top in normal operation with one step raised; the lna's own input stands beside rterm
* in place of rlna
.subckt gated tp rf vdd params: hi_level=0 lo_level=0
vs src 0 dc 0 ac 1
rs src tp 50
rterm rf 0 50
rl rfout 0 50
xref vdd iref pd bench_iref
vpd pd_drive 0 0
rpd pd_drive pd 500
vten ten_drive 0 0
rten ten_drive test_en 500
vhi hi_drive 0 {hi_level}
rhi hi_drive att_hi 500
vlo lo_drive 0 {lo_level}
rlo lo_drive att_lo 500
vstb stb_drive 0 0
rstb stb_drive strobe 500
vpon pon_drive 0 0
rpon pon_drive pins_on 500
vthp vthp 0 {vdd-0.25}
vthn vthn 0 {vdd-0.31}
rdet vdet 0 10meg
cdet vdet 0 20p
rrep vrep 0 10meg
crep vrep 0 20p
cq cmp_q 0 5f
xdut vdd 0 rf rfout tp iref pd test_en att_hi att_lo strobe pins_on cmp_q vthp vthn vdet vrep ikalna
.ends

vdd vdd 0 {vdd}
xhi tp_hi rf_hi vdd stage hi_level={vdd} lo_level=0
xlo tp_lo rf_lo vdd stage hi_level=0 lo_level={vdd}
xoff tp_off rf_off vdd stage hi_level=0 lo_level=0
xghi tp_ghi rf_ghi vdd gated hi_level={vdd} lo_level=0
xglo tp_glo rf_glo vdd gated hi_level=0 lo_level={vdd}

* injector seen from rfin, tport terminated
rsz tp_z 0 50
vz rf_z 0 dc 0 ac 1
xz vdd 0 tp_z rf_z zhi 0 ikalna_att
vzh zhi 0 {vdd}
rsw tp_w 0 50
vw rf_w 0 dc 0 ac 1
xw vdd 0 tp_w rf_w 0 zlo ikalna_att
vwl zlo 0 {vdd}
rsy tp_y 0 50
vy rf_y 0 dc 0 ac 1
xy vdd 0 tp_y rf_y 0 0 ikalna_att

.control
set num_threads=1
ac lin 3 2.40e9 2.48e9
let lhi = 20*log10(1/mag(v(rf_hi))) - 6.0206
let llo = 20*log10(1/mag(v(rf_lo))) - 6.0206
let loff = 20*log10(1/mag(v(rf_off))) - 6.0206
let loss_hi_db = lhi[1]
let loss_lo_db = llo[1]
let iso_db = loff[1]
let band_hi_db = vecmax(abs(lhi - lhi[1]))
let band_lo_db = vecmax(abs(llo - llo[1]))
let yoff = -i(vy)
let cin_off_ff = imag(yoff[1])/(2*pi*2.44e9)*1e15
let rin_off_kohm = 1/real(yoff[1])/1e3
let zinj = 1/(-i(vz))
let zsrc = 1/(1/zinj[1] + 1/50)
let zsrc_hi_ohm = mag(zsrc)
let zinjl = 1/(-i(vw))
let zsrcl = 1/(1/zinjl[1] + 1/50)
let zsrc_lo_ohm = mag(zsrcl)
let ghi = 20*log10(1/mag(v(rf_ghi))) - 6.0206
let glo = 20*log10(1/mag(v(rf_glo))) - 6.0206
let iso_hi_gated_db = ghi[1]
let iso_lo_gated_db = glo[1]
if length(lhi) = 3
  print loss_hi_db loss_lo_db iso_db band_hi_db band_lo_db cin_off_ff rin_off_kohm zsrc_hi_ohm zsrc_lo_ohm
  print iso_hi_gated_db iso_lo_gated_db
else
  echo ac failed
end
.endc
.end
