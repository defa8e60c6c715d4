ikalna pair transit frequency at 5 mA

vdd vdd 0 {vdd}
vid vdd d2 0
xdut d2 g1 0 vdd 0 ikalna_pair

* the gate is biased through 1 gohm, so the test current all flows into the pair
vg gb 0 0.7
rb gb g1 1g
iin 0 g1 dc 0 ac 1

.control
set num_threads=1

* gate bias for 5 mA, by interpolation on a dc sweep
dc vg 0.3 1.3 0.002
meas dc vbias find v(gb) when i(vid)=5m
alter vg dc = $&vbias
op
let id_ma = i(vid) * 1000
let vg1 = v(g1)
echo "id_ma = $&id_ma"
echo "vg1 = $&vg1"

* ft where the short-circuit current gain falls to one
ac dec 200 1e8 1e12
let h21 = mag(i(vid))
meas ac ft_hz when h21=1 fall=1
let ft_ghz = ft_hz / 1e9
echo "ft_ghz = $&ft_ghz"
.endc
.end
