source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# The committed SDC as it stands after the tree, on the routed parasitics
set ::clock_tree_built 1
source $::env(ZINTAP_SDC)
read_spef $::env(RESULTS_DIR)/6_final.spef

proc figure {name value} {
  puts "$name = $value"
}

proc slack {args} {
  set value [worst_slack {*}$args]
  if { ![string is double -strict $value] || abs($value) > 1e6 } {
    error "no timed path for worst_slack $args"
  }
  return $value
}

# CHECKS
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
check_setup -verbose

# SLACK
foreach corner $::env(CORNERS) {
  puts "setup_slack_${corner}_ns = [format %.3f [slack -corner $corner -max]]"
  puts "hold_slack_${corner}_ns = [format %.3f [slack -corner $corner -min]]"
}

# Hold on the retimed detector outputs, against the tree's latency
set detector_ports [get_ports {q[*] up dn lead}]
set paths [find_timing_paths -from $detector_ports -path_delay min -group_path_count 1]
if { [llength $paths] == 0 } {
  error "no hold path from the detector outputs"
}
set detector_hold [get_property [lindex $paths 0] slack]
report_checks -from $detector_ports -path_delay min -digits 3
puts "detector_hold_slack_ns = [format %.3f $detector_hold]"

set setup_endpoints [sta::endpoint_violation_count max]
set hold_endpoints [sta::endpoint_violation_count min]

# ELECTRICAL AND ROUTING
# No fanout limit is set, and the fanout count of this OpenSTA crashes without one.
set slews [sta::max_slew_violation_count]
set capacitances [sta::max_capacitance_violation_count]
set antennas [check_antennas]

set drc_report $::env(REPORTS_DIR)/5_route_drc.rpt
if { ![file exists $drc_report] } {
  error "no routing DRC report at $drc_report"
}
set stream [open $drc_report]
set drc 0
foreach line [split [read $stream] "\n"] {
  if { [string match "violation type:*" [string trim $line]] } {
    incr drc
  }
}
close $stream

puts "setup_endpoints = $setup_endpoints"
puts "hold_endpoints = $hold_endpoints"
puts "slew_violations = $slews"
puts "capacitance_violations = $capacitances"
puts "antenna_nets = $antennas"
puts "routing_drc = $drc"
figure violations [expr { $setup_endpoints + $hold_endpoints + $slews + $capacitances + $antennas + $drc }]
figure setup_slack_ns [format %.3f [slack -max]]
figure hold_slack_ns [format %.3f [slack -min]]

# POWER
# Default activity of the tool, at the corner that gives the most
set power 0
foreach corner $::env(CORNERS) {
  set total [lindex [sta::design_power [sta::find_scene $corner]] 3]
  if { ![string is double -strict $total] || $total <= 0 } {
    error "no power at $corner"
  }
  puts "power_${corner}_mw = [format %.4f [expr { $total * 1e3 }]]"
  set power [expr { max($power, $total) }]
}
figure routed_power_mw [format %.4f [expr { $power * 1e3 }]]

# AREA
# Logic cells only: fill, tap and decap cells are left out.
set block [ord::get_db_block]
set area 0
set cells 0
foreach instance [$block getInsts] {
  set master [$instance getMaster]
  if { [regexp {__(fill|tapvpwrvgnd|decap)_} [$master getName]] } {
    continue
  }
  set area [expr { $area + [$master getWidth] * [$master getHeight] }]
  incr cells
}
set units [[ord::get_db_tech] getDbUnitsPerMicron]
if { $cells == 0 } {
  error "no logic cells in the routed block"
}
figure cell_area_um2 [format %.1f [expr { double($area) / $units / $units }]]
figure cells $cells
