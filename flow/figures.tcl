# Flow figures for the bench

set figures [open $::env(REPORTS_DIR)/figures.rpt w]

# Worst slack at each corner
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  puts $figures [format "setup_slack_ns %s %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts $figures [format "hold_slack_ns %s %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}

# Antenna violations and unrouted nets
puts $figures "antenna_violations [check_antennas]"
set unrouted 0
foreach net [[ord::get_db_block] getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  if {[$net getWire] eq "NULL"} { incr unrouted }
}
puts $figures "unrouted_nets $unrouted"

# Cell area without fill
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set area 0.0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if {[$master isFiller]} continue
  set area [expr {$area + double([$master getWidth]) * [$master getHeight] / $micron / $micron}]
}
puts $figures [format "area_um2 %.1f" $area]

close $figures
