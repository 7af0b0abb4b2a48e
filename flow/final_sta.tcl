# Sign-off timing of the routed block at the slow and fast corners

foreach var {RESULTS_DIR SLOW_LIB FAST_LIB SDC} {
  if { ![info exists ::env($var)] } {
    error "$var is not set"
  }
}

# Corners
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)

# Routed layout and parasitics
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef -corner slow $::env(RESULTS_DIR)/6_final.spef
read_spef -corner fast $::env(RESULTS_DIR)/6_final.spef

# Size
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
  if { [[$inst getMaster] getType] == "CORE" } {
    incr cells
  }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]
puts [format "design cells %d die %.2f x %.2f um" $cells \
  [expr {double([$die dx]) / $micron}] [expr {double([$die dy]) / $micron}]]

# Constraints
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

# Checks
check_setup -verbose
report_checks -path_delay max -scenes slow -fields {slew capacitance fanout} -digits 3
report_checks -path_delay min -scenes fast -fields {slew capacitance fanout} -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3

# Figures
foreach corner {slow fast} {
  puts [format "slack %s setup %.4f" $corner [sta::worst_slack -max -scene $corner]]
  puts [format "slack %s hold %.4f" $corner [sta::worst_slack -min -scene $corner]]
}
