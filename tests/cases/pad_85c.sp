matched 3.01 db resistive pad at 85 c, noise figure case
* t pad for a power loss of exactly 2, so f = 1 + (2 - 1) * 358.15 / 290 = 2.235 (3.493 db)
* the source is noiseless, as in the noise bench; rf.py adds its 290 k
.temp 85
vs src 0 dc 0 ac 1
rs src in 50 noisy=0
r1 in mid 8.578644
r2 mid 0 141.421356
r3 mid out 8.578644
rl out 0 50 noisy=0
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(out) vs lin 5 2.42e9 2.46e9
setplot noise1
let inoise = inoise_spectrum
wrdata noise.txt inoise
.endc
.end
