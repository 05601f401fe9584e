# WORST SLACK BY CORNER
# The flow's metrics keep only the worst of both corners, so the final layout is read again with
# its extracted parasitics and setup is reported at the slow corner, hold at the fast one.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

set parasitics $::env(RESULTS_DIR)/6_final.spef
if {![file exists $parasitics]} { error "corners.tcl: $parasitics is missing" }
read_spef $parasitics
set_propagated_clock [all_clocks]

report_checks -path_delay max -scenes slow -digits 3 -fields {slew capacitance} > $::env(REPORTS_DIR)/corner_setup_slow.rpt
report_checks -path_delay min -scenes fast -digits 3 -fields {slew capacitance} > $::env(REPORTS_DIR)/corner_hold_fast.rpt
