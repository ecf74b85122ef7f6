# ROUTING CHECK OF THE FINAL LAYOUT
# The flow's own report is written before the fill cells go in, so the final layout is checked again.
read_db $::env(RESULTS_DIR)/6_final.odb
drt::check_drc -output_file $::env(ROUTE_REPORT) -marker_name final

# SUMMARY
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  if {[[$instance getMaster] getType] ne "CORE_SPACER"} { incr cells }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
set file [open $::env(SUMMARY) w]
puts $file [format "%d cells without fill, die %.2f um by %.2f um" $cells \
  [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]
close $file
