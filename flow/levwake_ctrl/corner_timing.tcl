# run by scripts/ctrl_flow.sh with LIB, ODB, SPEF, SDC and REPORT set
read_liberty $env(LIB)
read_db $env(ODB)
read_sdc $env(SDC)
set_propagated_clock [all_clocks]
read_spef $env(SPEF)

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# unclocked registers or unconstrained endpoints would escape the slack
if { ![check_setup -verbose] } {
  error "check_setup found problems"
}

set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if { abs($slack) > 1e3 } {
    error "no constrained path"
  }
}

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3 > $env(REPORT)
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3 >> $env(REPORT)
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $env(REPORT)

set electrical [expr {[sta::max_slew_violation_count] + [sta::max_capacitance_violation_count] \
  + [sta::max_fanout_violation_count]}]

puts "result setup_ns $setup"
puts "result hold_ns $hold"
puts "result electrical $electrical"
# antennas depend on the layout alone
puts "result antennas [check_antennas]"
# the arbiter's decision into the search flops; path ends give seconds
foreach {name delay} {early_setup max early_hold min} {
  set end [lindex [find_timing_paths -from [get_ports early] -path_delay $delay] 0]
  if { $end == "" } {
    error "no $delay path from early"
  }
  puts "result ${name}_ns [expr {[$end slack] * 1e9}]"
}

# the code out to the starving bank, from the falling edge that launches it
set launch [expr {[get_property [get_clocks clk] period] / 2.0}]
set end [lindex [find_timing_paths -to [get_ports "code*"] -path_delay max] 0]
puts "result code_clock_to_output_ns [expr {[$end data_arrival_time] * 1e9 - $launch}]"

foreach delay {max min} {
  set end [lindex [find_timing_paths -path_delay $delay] 0]
  puts "result worst_${delay}_end [get_full_name [$end pin]]"
}
