comparator offset and threshold gain by bisection

.csparam vsup={vdd}

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 100p

* strobe and test enable through kit buffers
vclk clk_src 0 pulse(0 {vdd} 4n 0.2n 0.2n 19.8n 100n)
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
vten ten_src 0 pulse(0 {vdd} 1n 0.2n 0.2n 1u 2u)
rten ten_src ten_in 50
xtenbuf ten_in 0 0 vdd vdd test_en sky130_fd_sc_hd__buf_2

* detector filter nodes: the load and filter of ikalna_det, with the level set by a source in
* place of vdd at the far end of the load
vrep rep_src 0 dc {vdd - 0.25}
xrrep0 rep_src rep_m1 0 sky130_fd_pr__res_high_po w=1.41 l=240
xrrep1 rep_m1 rep_m2 0 sky130_fd_pr__res_high_po w=1.41 l=240
xrrep2 rep_m2 inp 0 sky130_fd_pr__res_high_po w=1.41 l=240
xcrepa inp vdd sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcrepb inp vdd sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
vdet det_src 0 dc {vdd - 0.25}
xrdet0 det_src det_m1 0 sky130_fd_pr__res_high_po w=1.41 l=240
xrdet1 det_m1 det_m2 0 sky130_fd_pr__res_high_po w=1.41 l=240
xrdet2 det_m2 inn 0 sky130_fd_pr__res_high_po w=1.41 l=240
xcdeta inn vdd sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5
xcdetb inn vdd sky130_fd_pr__cap_mim_m3_1 w=9.5 l=9.5

* tester threshold lines
vthp thp_src 0 dc {vdd - 0.25}
rthp thp_src thp 1k
cthp thp 0 20p
vthn thn_src 0 dc {vdd - 0.25}
rthn thn_src thn 1k
cthn thn 0 20p

x1 vdd 0 clk inp inn thp thn test_en q ikalna_cmp

* sequencer input
xqbuf q 0 0 vdd vdd q_seq sky130_fd_sc_hd__buf_2
cq q_seq 0 5f

.control
set num_threads=1
save q vdd

* searches: offset at the typical level, then the threshold gain at the low and high ends of the
* vrep range. as in use, vthp sits at the zero-state vrep and vthn a threshold below it, vrep holds
* and vdet falls, so at the trip point both pairs see the same levels
compose cmlist values 0.25 0.35 0.35 0.15 0.15
compose vtlist values 0 0 0.06 0 0.06
let trip = vector(5)
let k = 0
while k lt 5
  let cm = cmlist[k]
  let vt = vtlist[k]
  let level = vsup - cm
  alter @vthp[dc] = $&level
  let level = vsup - cm - vt
  alter @vthn[dc] = $&level
  let lo = -0.05
  let hi = 0.05
  if vt gt 0
    let lo = trip[k - 1] + 0.02
    let hi = trip[k - 1] + 0.12
  end
  let step = 0
  while step lt 13
    if step eq 0
      let vd = lo
    else
      if step eq 1
        let vd = hi
      else
        let vd = (lo + hi) / 2
      end
    end
    let level = vsup - cm
    alter @vrep[dc] = $&level
    let level = vsup - cm - vd
    alter @vdet[dc] = $&level
    tran 50p 29n
    let last = length(v(q)) - 1
    let level = v(q)[last] / v(vdd)[last]
    set levelnow = "$&level"
    destroy all
    setplot const
    let level = $levelnow
    if level gt 0.3
      if level lt 0.7
        echo "undecided strobe: search $&k, vd $&vd, q/vdd $&level"
        quit 1
      end
    end
    if step eq 0
      if level gt 0.5
        echo "low bracket end decided high: search $&k"
        quit 1
      end
    end
    if step eq 1
      if level lt 0.5
        echo "high bracket end decided low: search $&k"
        quit 1
      end
    end
    if step gt 1
      if level gt 0.5
        let hi = vd
      else
        let lo = vd
      end
    end
    let step = step + 1
  end
  let found = (lo + hi) / 2
  let trip[k] = found
  echo "search $&k: cm $&cm vt $&vt trip $&found"
  let k = k + 1
end

let vos = 1000 * trip[0]
let ratio_low = (trip[2] - trip[1]) / 0.06
let ratio_high = (trip[4] - trip[3]) / 0.06
let ratio = ratio_low
if abs(ratio_high - 1) gt abs(ratio_low - 1)
  let ratio = ratio_high
end
echo "vos_mv = $&vos"
echo "thr_gain_low = $&ratio_low"
echo "thr_gain_high = $&ratio_high"
echo "thr_gain_ratio = $&ratio"
.endc
.end
