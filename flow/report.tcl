# ==============================================================================
# report.tcl : slacks, violations and power at one corner
# ==============================================================================

read_db      $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc     $::env(FLOW_SDC)
read_spef    $::env(FLOW_RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set corner $::env(FLOW_CORNER)

# ------------------------------------------------------------------------------
# Timing
# ------------------------------------------------------------------------------

report_checks -path_delay max -format full_clock_expanded -digits 3 \
    > $::env(FLOW_REPORTS)/setup_$corner.rpt
report_checks -path_delay min -format full_clock_expanded -digits 3 \
    > $::env(FLOW_REPORTS)/hold_$corner.rpt

report_checks -to [get_pins clock_gate.kit_cell/GATE] -path_delay min_max -format end \
    > $::env(FLOW_REPORTS)/gate_$corner.rpt

puts [format "setup_slack_ns = %.3f" [sta::worst_slack -max]]
puts [format "hold_slack_ns = %.3f" [sta::worst_slack -min]]

# ------------------------------------------------------------------------------
# Violations
# ------------------------------------------------------------------------------

report_check_types -max_slew -max_capacitance -max_fanout -violators \
    > $::env(FLOW_REPORTS)/limits_$corner.rpt

puts "slew_violations = [sta::max_slew_violation_count]"
puts "capacitance_violations = [sta::max_capacitance_violation_count]"
puts "fanout_violations = [sta::max_fanout_violation_count]"
puts "antenna_violations = [check_antennas]"

# ------------------------------------------------------------------------------
# Power
# ------------------------------------------------------------------------------

# During the trim the clock runs every cycle and q carries a fresh decision
# on the firing cycles, so q is given 0.5 transitions a cycle.
set_power_activity -input -activity 0.5
set_power_activity -input_port rst_n -activity 0.0
report_power -digits 4 > $::env(FLOW_REPORTS)/power_$corner.rpt
puts [format "total_power_uw = %.3f" [expr {[lindex [sta::design_power [sta::cmd_scene]] 3] * 1e6}]]
