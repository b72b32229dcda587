# ----------------------------------------------------------------------------
# slack.tcl -- worst setup and hold slack of the routed controller
# ----------------------------------------------------------------------------
# One Liberty corner is loaded at a time, so no latency mixes corners.

read_liberty $::env(LIBERTY)

read_db   $::env(RESULTS)/6_final.odb
read_sdc  $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
exit
