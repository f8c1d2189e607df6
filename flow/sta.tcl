# one corner, as sign-off judges it
set sta_recovery_removal_checks_enabled 1

read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design wake_seq
read_sdc flow/wake_seq.sdc
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS)/6_final.spef

puts "unchecked:"
check_setup -verbose
puts "end unchecked"

report_checks -path_delay max -digits 3 -format full_clock_expanded
report_checks -path_delay min -digits 3 -format full_clock_expanded

puts [format "setup_ns %.3f" [sta::worst_slack -max]]
puts [format "hold_ns %.3f" [sta::worst_slack -min]]
# max_fanout_violation_count crashes OpenSTA 3.1 where the Liberty sets no fanout limit
puts [format "electrical %d %d" [sta::max_slew_violation_count] [sta::max_capacitance_violation_count]]
