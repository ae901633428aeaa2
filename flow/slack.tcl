# One corner a session, so that no clock latency mixes two corners

# LOAD
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

# REPORT
# An unconstrained design has no finite slack, so the figure is written as it
# comes and the reader refuses it.
set report [open $::env(SLACK_REPORT) w]
puts $report "corner $::env(CORNER)"
puts $report "setup [sta::worst_slack -max]"
puts $report "hold [sta::worst_slack -min]"
close $report

check_setup -verbose
report_checks -path_delay max -fields {slew cap} -digits 3
report_checks -path_delay min -fields {slew cap} -digits 3
