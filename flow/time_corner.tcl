foreach name {FLOW_RESULTS FLOW_LIBERTY FLOW_SDC} {
  if {![info exists ::env($name)]} {
    puts "time_corner: $name is not set"
    exit 1
  }
}
foreach file [list $::env(FLOW_RESULTS)/6_final.odb $::env(FLOW_RESULTS)/6_final.spef \
                  $::env(FLOW_LIBERTY) $::env(FLOW_SDC)] {
  if {![file exists $file]} {
    puts "time_corner: no $file"
    exit 1
  }
}

# DESIGN AT ONE CORNER
read_db $::env(FLOW_RESULTS)/6_final.odb
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef
report_parasitic_annotation -report_unannotated

# CONSTRAINED
if {![check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops -generated_clocks]} {
  puts "time_corner: check_setup found unconstrained or unclocked paths"
  exit 1
}

# SLACK
# Recovery, removal and the reset's max delay count with setup and hold.
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
foreach slack [list $setup $hold] {
  if {![string is double -strict $slack] || abs($slack) > 1e6} {
    puts "time_corner: no timed path ($slack)"
    exit 1
  }
}
report_checks -path_delay max -group_path_count 3 -fields {cap slew} -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

# ROUTING
check_antennas
set block [ord::get_db_block]
set unrouted 0
set cells 0
foreach net [$block getNets] {
  if {[$net isSpecial]} continue
  set ends [expr {[llength [$net getITerms]] + [llength [$net getBTerms]]}]
  if {$ends > 1 && [$net getWire] eq "NULL"} {
    puts "unrouted net [$net getName]"
    incr unrouted
  }
}
foreach instance [$block getInsts] {
  if {![string match sg13g2_fill_* [[$instance getMaster] getName]]} {
    incr cells
  }
}
set die [$block getDieArea]
set micron [$block getDbUnitsPerMicron]

puts [format "setup_slack_ns = %.3f" $setup]
puts [format "hold_slack_ns = %.3f" $hold]
puts "unrouted_nets = $unrouted"
puts "cells = $cells"
puts [format "die_width_um = %.2f" [expr {double([$die dx]) / $micron}]]
puts [format "die_height_um = %.2f" [expr {double([$die dy]) / $micron}]]
