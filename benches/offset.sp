comparator offset and threshold gain by bisection, behind the detector at zero input

.csparam vsup={vdd}
.csparam mismatch={MC_MM_SWITCH}

vvdd vdd_src 0 {vdd}
rvdd vdd_src vdd 0.5
cvdd vdd 0 100p

* strobe through a kit buffer
vclk clk_src 0 pulse(0 {vdd} 1.5n 0.2n 0.2n 19.8n 100n)
rclk clk_src clk_in 50
xclkbuf clk_in 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2

* detector and comparator are enabled from the operating point on, as 800 ns after test_en in the
* sequence, since the comparator's tail bias takes about 10 ns to rise. The sr latch is preset
* cleared, because an operating point can leave it balanced
vden den_src 0 dc {vdd}
rden den_src den_in 50
xdenbuf den_in 0 0 vdd vdd det_en sky130_fd_sc_hd__buf_2
vten ten_src 0 dc {vdd}
rten ten_src ten_in 50
.ic v(x1.qi)=0 v(x1.qbi)={vdd}
xtenbuf ten_in 0 0 vdd vdd test_en sky130_fd_sc_hd__buf_2
vpon pon_src 0 dc 0
rpon pon_src pon_in 50
xponbuf pon_in 0 0 vdd vdd pins_on sky130_fd_sc_hd__buf_2

* detector at zero input, its drain pin at vdd as the load inductor holds it, pins into
* tester lines
xdet vdd 0 vdd det_en pins_on fdet frep vdet vrep ikalna_det
rvdet vdet 0 10meg
cvdet vdet 0 20p
rvrep vrep 0 10meg
cvrep vrep 0 20p

* test current drawn from the detector's filter node, as a larger detector current would draw it
itest fdet 0 dc 0

* tester threshold lines
vthp thp_src 0 dc {vdd - 0.15}
rthp thp_src thp 1k
cthp thp 0 20p
vthn thn_src 0 dc {vdd - 0.15}
rthn thn_src thn 1k
cthn thn 0 20p

x1 vdd 0 clk frep fdet thp thn test_en q ikalna_cmp

* sequencer input
xqbuf q 0 0 vdd vdd q_seq sky130_fd_sc_hd__buf_2
cq q_seq 0 5f

.control
set num_threads=1
save q vdd frep fdet

* zero-input levels and the output resistance of the detector's filter node
op
let level = v(frep)
set frepnow = "$&level"
let level = v(frep) - v(fdet)
set dzeronow = "$&level"
destroy all
setplot const
let frep0 = $frepnow
let dzero = $dzeronow
let drop = vsup - frep0
if drop lt 0.02
  echo "detector off at the operating point: frep $&frep0"
  quit 1
end
if abs(dzero) gt 0.05
  echo "detector unbalanced at zero input: frep - fdet $&dzero"
  quit 1
end
alter @itest[dc] = 0.2u
op
let level = v(frep) - v(fdet)
set dnow = "$&level"
destroy all
setplot const
let dtest = $dnow
let rout = (dtest - dzero) / 0.2u
if rout lt 20k
  echo "detector output resistance too low: $&rout ohm"
  quit 1
end

* searches on vin = frep - fdet: the offset with both threshold lines at frep, then one threshold
* with vthp 20 mV above and 20 mV below frep. the threshold gain takes the offset search as its
* zero point, because a balanced threshold pair adds only its own offset, scaled by a gain that
* moves a few percent with its level
compose shifts values 0 0.02 0
let shifts[2] = -0.02
compose vtlist values 0 0.06 0.06
compose halves values 0.008 0.003 0.003
compose rounds values 7 6 6
let trip = 0 * vector(3)

* the threshold gain is judged in the nominal run, so a mismatch sample searches the offset alone
let searches = 3
if mismatch gt 0.5
  let searches = 1
end
let k = 0
while k lt searches
  let vt = vtlist[k]
  let shift = shifts[k]
  let level = frep0 + shift
  alter @vthp[dc] = $&level
  let level = frep0 + shift - vt
  alter @vthn[dc] = $&level
  let centre = trip[0] + vt
  let width = 2 * halves[k]
  let lo = centre - halves[k]
  let hi = centre + halves[k]
  let vlo = 0
  let vhi = 0
  let lo_known = 0
  let hi_known = 0
  let moves = 0
  let halvings = 0
  while halvings lt rounds[k]
    let vd = (lo + hi) / 2
    if lo_known eq 0
      let vd = lo
    else
      if hi_known eq 0
        let vd = hi
      end
    end
    * one strobe, with vin read at the operating point, which holds until the strobe edge
    let cur = (vd - dzero) / rout
    alter @itest[dc] = $&cur
    tran 50p 25n
    let last = length(v(q)) - 1
    let level = v(q)[last] / v(vdd)[last]
    set levelnow = "$&level"
    let level = v(frep)[0] - v(fdet)[0]
    set vinnow = "$&level"
    destroy all
    setplot const
    let level = $levelnow
    let vin = $vinnow
    if level gt 0.3
      if level lt 0.7
        echo "undecided strobe: search $&k, vin $&vin, q/vdd $&level"
        quit 1
      end
    end

    * bracket ends first, moved a width at a time until they decide low and high, then halving
    if lo_known eq 0
      if level gt 0.5
        let hi = lo
        let vhi = vin
        let hi_known = 1
        let lo = lo - width
        let moves = moves + 1
      else
        let vlo = vin
        let lo_known = 1
      end
    else
      if hi_known eq 0
        if level lt 0.5
          let lo = hi
          let vlo = vin
          let hi = hi + width
          let moves = moves + 1
        else
          let vhi = vin
          let hi_known = 1
        end
      else
        if level gt 0.5
          let hi = vd
          let vhi = vin
        else
          let lo = vd
          let vlo = vin
        end
        let halvings = halvings + 1
      end
    end
    if moves gt 4
      echo "no trip point within four bracket widths: search $&k"
      quit 1
    end
  end
  let found = (vlo + vhi) / 2
  let trip[k] = found
  echo "search $&k: thp - frep $&shift vt $&vt trip $&found"
  let k = k + 1
end

let vos_mv = 1000 * trip[0]
let frep_drop_mv = 1000 * drop
let det_zero_mv = 1000 * dzero
echo "frep_drop_mv = $&frep_drop_mv"
echo "det_zero_mv = $&det_zero_mv"
echo "vos_mv = $&vos_mv"
if searches eq 3
  let gain_above = (trip[1] - trip[0]) / vtlist[1]
  let gain_below = (trip[2] - trip[0]) / vtlist[2]
  let ratio = gain_above
  if abs(gain_below - 1) gt abs(gain_above - 1)
    let ratio = gain_below
  end
  echo "thr_gain_above = $&gain_above"
  echo "thr_gain_below = $&gain_below"
  echo "thr_gain_ratio = $&ratio"
end
.endc
.end
