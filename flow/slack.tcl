set corner $::env(SLACK_CORNER)
read_liberty $::env(SLACK_LIB)
read_db $::env(SLACK_RESULTS)/6_final.odb
read_spef $::env(SLACK_RESULTS)/6_final.spef

set ::clock_tree_built 1
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# the constraints set port loads, which are timed wrongly until the parasitics are read again
read_spef $::env(SLACK_RESULTS)/6_final.spef

# an unclocked register or a free endpoint would leave a slack that means nothing
set problems $::env(SLACK_OUT)/check_setup_$corner.txt
check_setup -verbose > $problems
if {[file size $problems] > 0} {
  error "check_setup at $corner found problems (see $problems)"
}

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3

set setup [worst_slack -max]
set hold [worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    error "no constrained path at $corner"
  }
}
puts [format "slack %s %.4f %.4f" $corner $setup $hold]
