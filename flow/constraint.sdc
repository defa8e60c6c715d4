create_clock -name clk -period 20 [get_ports clk]

# bench clock jitter, and spread of the tree between corners
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
source /opt/signoff/sdc.tcl
set outside [at_mean_arrival clk]

set bench_inputs [get_ports {rst_n start pd hold_sel[*]}]
set core_outputs [get_ports {test_en att_hi att_lo strobe pins_on}]
set tester_outputs [get_ports {result[*] done}]

# rst_n is released through two flops inside, and start, pd and hold_sel pass two-flop
# synchronisers, so half a period only bounds their wiring
set_input_delay {*}$outside -max 10 $bench_inputs
set_input_delay {*}$outside -min 0 $bench_inputs

# the tester moves these inputs at any time, so the first flop behind each has no hold to keep
set_false_path -hold -from $bench_inputs

# cmp_q is set by the strobe of the cycle before it is sampled, so the strobe's own
# clock-to-output, its kit buffer and the comparator's decision and latch share 14 ns
set_input_delay {*}$outside -max 14 [get_ports cmp_q]
set_input_delay {*}$outside -min 0 [get_ports cmp_q]

# kit buffers and wire into the analog core
set_output_delay {*}$outside -max 2 $core_outputs
set_output_delay {*}$outside -min 0 $core_outputs

# result and done leave through pads to a tester, which takes half the period
set_output_delay {*}$outside -max 10 $tester_outputs
set_output_delay {*}$outside -min 0 $tester_outputs
