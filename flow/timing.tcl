# FINAL LAYOUT AT ONE CORNER
# Run through the flow's 'run' target, which sets RESULTS_DIR and the corners' Liberty.
set corner $::env(TIMING_CORNER)
set report $::env(TIMING_REPORT)

foreach library $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $library
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Port budgets count from the built tree, as in the flow after clock tree synthesis.
set ::clock_tree_built 1
read_sdc $::env(CALIBRATION_SDC)

# CHECKS
# Any unclocked register, unconstrained endpoint or loop fails the run.
if {![check_setup -verbose]} {
  error "check_setup found problems at the $corner corner"
}

# REPORT
set file [open $report w]
puts $file "corner $corner"
puts $file "worst slack max [format %.4f [sta::worst_slack -max]]"
puts $file "worst slack min [format %.4f [sta::worst_slack -min]]"
close $file

report_checks -path_delay max -fields {slew cap fanout} -digits 4
report_checks -path_delay min -fields {slew cap fanout} -digits 4
