# ms_ctrl sign-off timing at one corner

read_liberty $::env(CORNER_LIB)
read_verilog $::env(RESULTS)/6_final.v
link_design ms_ctrl
read_spef $::env(RESULTS)/6_final.spef
read_sdc $::env(RESULTS)/6_final.sdc
set_propagated_clock [all_clocks]

# Report the worst paths and the unconstrained points for the log
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

# Report the strobe clock gate's own checks, which fail the run if the gate is gone
report_checks -to [get_pins strobe_gate/GATE] -path_delay min_max -format full_clock_expanded -digits 3

# Print the figures
puts "setup_slack_ns = [format %.3f [worst_slack -max]]"
puts "hold_slack_ns = [format %.3f [worst_slack -min]]"
