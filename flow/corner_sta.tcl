# Worst slack of the routed block with one Liberty corner loaded

foreach name {ODB LIB SDC SPEF} {
  if { ![info exists ::env(STA_$name)] || ![file readable $::env(STA_$name)] } {
    puts stderr "corner_sta: STA_$name is not set or not readable"
    exit 1
  }
}

read_db $::env(STA_ODB)
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew

set report [open $::env(STA_REPORT) w]
puts $report "setup_slack_ns [sta::worst_slack -max]"
puts $report "hold_slack_ns [sta::worst_slack -min]"
close $report
