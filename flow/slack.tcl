set results $::env(DECIMATOR_RESULTS)
set corner $::env(DECIMATOR_CORNER)
set libraries {
  slow sg13g2_stdcell_slow_1p08V_125C.lib
  fast sg13g2_stdcell_fast_1p32V_m40C.lib
}
if {![dict exists $libraries $corner]} {
  error "unknown corner $corner"
}
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2

read_liberty $platform/lib/[dict get $libraries $corner]
read_db $results/6_final.odb

set ::clock_tree_built 1
source $::env(DECIMATOR_SDC)

# the flow extracts one SPEF, which serves both corners
if {[file exists $results/6_final.spef]} {
  read_spef $results/6_final.spef
  puts "parasitics 6_final.spef"
} else {
  source $platform/setRC.tcl
  estimate_parasitics -placement
  puts "parasitics placement estimate"
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $corner"
report_checks -path_delay max -format end -group_path_count 5 -digits 4
report_checks -path_delay min -format end -group_path_count 5 -digits 4

# size of the block
set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
  if {![[$instance getMaster] isFiller]} {
    incr cells
  }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "cells $cells"
puts "core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $micron / $micron}]]"

report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
