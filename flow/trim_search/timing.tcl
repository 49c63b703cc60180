set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
set corner $::env(CORNER)
array set liberty {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}

# One Liberty corner a session, so that no clock latency mixes the two.
read_liberty $platform/lib/$liberty($corner)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# PARASITICS
set spef $::env(WORK)/timing_$corner.spef
extract_parasitics -ext_model_file $platform/rcx_patterns.rules
write_spef $spef
read_spef $spef

# FIGURES
# The fanout violation count stopped with a segmentation fault when no check report had run before it.
report_check_types -max_slew -max_capacitance -max_fanout -violators
set report [open $::env(WORK)/timing_$corner.rpt w]
puts $report "setup_slack_${corner}_ns [expr {[sta::worst_slack_cmd max] * 1e9}]"
puts $report "hold_slack_${corner}_ns [expr {[sta::worst_slack_cmd min] * 1e9}]"
puts $report "max_slew_violations_$corner [sta::max_slew_violation_count]"
puts $report "max_capacitance_violations_$corner [sta::max_capacitance_violation_count]"
puts $report "max_fanout_violations_$corner [sta::max_fanout_violation_count]"
close $report

# PATHS
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose
