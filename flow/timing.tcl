read_liberty $::env(TIMING_LIBERTY)
read_verilog $::env(TIMING_NETLIST)
link_design trim_logic
read_spef $::env(TIMING_SPEF)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# reports
report_parasitic_annotation
check_setup -verbose
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
