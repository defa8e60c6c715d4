ikalna whole circuit, test sequence under ikalna_seq
.include ../cells/ikalna_ind.spice
.include ../cells/ikalna_lna.spice
.include ../cells/ikalna.spice
.include reference.spice

* klu solves the same equations about a fifth faster than the default solver
.options klu

.param tclk=20n
.param tstart=101n
.param thr=0.06
.param vrep0={1.1255*vdd-0.3846}

vsup vdd 0 {vdd}
xref vdd iref pd bench_iref

* tester rf: -15 dbm available at tport, rfin terminated, rfout loaded
vtone tone 0 dc 0 sin(0 0.1125 2.44e9)
rtone tone tport 50
rterm rfin 0 50
rload rfout 0 50

* tester threshold: vthp at the zero-state vrep, vthn one threshold below it. d_cosim takes one
* analysis per run, so the zero reading can't come first. The zero-state vrep that testgain read
* on the extracted core at the five corners fits 1.1255 vdd - 0.3846 v - 0.744 mv/k (t - 27 c)
* within 3.3 mv (3.3 mv low at tt, 2.4 mv high at ss_hot); the detector's current rises with
* temperature, so the fit needs the temperature term
bthp vthp 0 v = {vrep0} - 0.744e-3 * (temper - 27)
bthn vthn 0 v = {vrep0 - thr} - 0.744e-3 * (temper - 27)
rdet vdet 0 10meg
cdet vdet 0 20p
rrep vrep 0 10meg
crep vrep 0 20p

* bench clock and tester controls, real edges through 50 ohm
vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p {tclk/2-200p} {tclk})
rclk clk_src clk 50
vrst rst_src 0 pwl(0 0 43n 0 43.2n {vdd})
rrst rst_src rst_n 50
vstart start_src 0 pwl(0 0 {tstart-100p} 0 {tstart+100p} {vdd})
rstart start_src start 50
vpd pd_src 0 0
rpd pd_src pd 50
vhold1 hold1_src 0 0
rhold1 hold1_src hold_sel1 50
vhold0 hold0_src 0 0
rhold0 hold0_src hold_sel0 50

* sequencer in icarus; bridge delays set, since they default to 1 ns
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} input_load=1f t_rise=100p t_fall=100p
.model seq_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/ikalna_seq.vvp"] delay=300p
ain [clk rst_n start pd hold_sel1 hold_sel0 cmp_q] [clk_d rst_n_d start_d pd_d hold_sel1_d hold_sel0_d cmp_q_d] to_logic
aseq [clk_d rst_n_d start_d pd_d hold_sel1_d hold_sel0_d cmp_q_d]
+ [test_en_d att_hi_d att_lo_d strobe_d pins_on_d result1_d result0_d done_d] seq_logic
aout [test_en_d att_hi_d att_lo_d strobe_d pins_on_d result1_d result0_d done_d]
+ [test_en_s att_hi_s att_lo_s strobe_s pins_on_s result1_s result0_s done_s] to_analog

* flop output resistance into the macro's control pins, whose kit cells buffer them
rten test_en_s test_en 1k
rahi att_hi_s att_hi 1k
ralo att_lo_s att_lo 1k
rstb strobe_s strobe 1k
rpon pins_on_s pins_on 1k
xr1 result1_s 0 0 vdd vdd result1 sky130_fd_sc_hd__buf_2
xr0 result0_s 0 0 vdd vdd result0 sky130_fd_sc_hd__buf_2
xdn done_s 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
cr1 result1 0 20f
cr0 result0 0 20f
cdn done 0 20f

xdut vdd 0 rfin rfout tport iref pd test_en att_hi att_lo strobe pins_on cmp_q vthp vthn vdet vrep ikalna

.control
set num_threads=1
* ngspice cuts trtol from 7 to 1 once a circuit holds xspice devices, which forced 5 to 14 ps steps
* under the tone
set xtrtol=7

save v(iref) v(vdd) v(start) v(done) v(result1) v(result0) v(strobe) v(cmp_q) v(xdut.fdet) v(xdut.frep)
tran 20p 1.62u 0 20p
let half = v(vdd)[0] / 2

let bit1 = -1
let bit0 = -1
meas tran bit1 find v(result1) at=1.61u
meas tran bit0 find v(result0) at=1.61u
if bit1 ge 0 and bit0 ge 0
  let result = 2 * (bit1 gt half) + (bit0 gt half)
  let result_high = bit1 gt half
  echo result = $&result
  echo result_high = $&result_high
  let reads_10 = result eq 2
  echo reads_10 = $&reads_10
else
  echo failed: result not measured
end

let t_start = -1
let t_done = -1
meas tran t_start when v(start)=half rise=1
meas tran t_done when v(done)=half rise=1
if t_start gt 0 and t_done gt t_start
  let done_ns = (t_done - t_start) * 1e9
  echo done_ns = $&done_ns
else
  echo failed: done not seen
end

* detector output at each strobe, for the record
let dv = v(xdut.frep) - v(xdut.fdet)
meas tran dv_high find dv at=922n
meas tran dv_low find dv at=1542n
let dv_high_mv = dv_high*1000
let dv_low_mv = dv_low*1000
echo dv_high_mv = $&dv_high_mv
echo dv_low_mv = $&dv_low_mv
meas tran v_iref avg v(iref) from=1.5u to=1.6u
echo v_iref = $&v_iref
.endc
.end
