# Worst slack of the routed sequencer at one corner, and the router's markers

set corner $::env(TIMING_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)

# One corner loaded at a time, so that no delay mixes two corners
read_db $::env(RESULTS_DIR)/6_final.odb
foreach library $libraries {
  read_liberty $library
}
read_sdc $::env(SDC_FILE)
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

puts "corner $corner"
report_units
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# Detailed routing leaves its violations as markers in the database
set violations ""
foreach category [[ord::get_db_block] getMarkerCategories] {
  if { [$category getName] == "DRC" } {
    set violations [$category getMarkerCount]
  }
}
if { $violations == "" } {
  error "the final database holds no markers of detailed routing"
}
puts "route violations $violations"
