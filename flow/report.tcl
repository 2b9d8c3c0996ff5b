# Slack of the routed trim_sequencer at the corner of FLOW_LIB, for flow/report.sh

set results $::env(FLOW_RESULTS)
set corner $::env(FLOW_CORNER)

read_liberty $::env(FLOW_LIB)
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc [file dirname [info script]]/trim_sequencer.sdc
set_propagated_clock [all_clocks]

# Every register clocked and every endpoint constrained, or the slack means nothing.
if {![check_setup -verbose -no_input_delay -no_output_delay -no_clock -multiple_clock \
        -unconstrained_endpoints -loops -generated_clocks]} {
  puts "Error: check_setup found unclocked or unconstrained logic at $corner"
  exit 1
}

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded

puts [format "setup_slack_%s_ns = %.3f" $corner [sta::worst_slack -max]]
puts [format "hold_slack_%s_ns = %.3f" $corner [sta::worst_slack -min]]
