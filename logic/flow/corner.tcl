# ----------------------------------------------------------------------------
# corner.tcl   Routed retimer timing at one corner
# ----------------------------------------------------------------------------

set results $::env(FLOW_RESULTS)

# design at one corner
read_liberty $::env(FLOW_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef
source $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# figures
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"

# context
report_design_area
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
report_checks -from [get_ports rst_n] -format full_clock_expanded -digits 3
