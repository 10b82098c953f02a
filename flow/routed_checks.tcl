read_db $::env(ROUTED_ODB)
set block [ord::get_db_block]
set report [open $::env(CHECKS_REPORT) w]

# DETAILED ROUTER DRC
drt::check_drc -output_file $::env(DRC_REPORT)

# ANTENNAS
set antenna_nets [check_antennas -report_file $::env(ANTENNA_REPORT)]
puts $report "antenna_nets = $antenna_nets"

# UNROUTED NETS
set signal_nets 0
set unrouted 0
foreach net [$block getNets] {
  if {[$net isSpecial] || [$net getSigType] in {POWER GROUND}} continue
  if {[$net getITermCount] + [$net getBTermCount] < 2} continue
  incr signal_nets
  if {[$net getWire] eq "NULL"} {
    puts $report "unrouted: [$net getName]"
    incr unrouted
  }
}
puts $report "signal_nets = $signal_nets"
puts $report "unrouted_nets = $unrouted"

# CELLS
set cells 0
set area 0.0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[regexp {__(fill|decap|tapvpwrvgnd)_} [$master getName]]} continue
  incr cells
  set area [expr {$area + [ord::dbu_to_microns [$master getWidth]] * [ord::dbu_to_microns [$master getHeight]]}]
}
puts $report "cells = $cells"
puts $report [format "area_um2 = %.1f" $area]
close $report
