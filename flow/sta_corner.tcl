# Sign-off timing of the routed sequencer at one corner
read_liberty $::env(CORNER_LIB)
read_verilog $::env(FINAL_NETLIST)
link_design helvane_seq
read_spef $::env(CORNER_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts "corner_setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "corner_hold_slack_ns = [format %.3f [worst_slack -min]]"
