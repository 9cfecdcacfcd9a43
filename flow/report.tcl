# both timing corners and a typical one for power, whatever the flow loaded
define_corners slow fast typical
foreach {corner libs} [list slow $::env(WC_NLDM_LIB_FILES) fast $::env(BC_NLDM_LIB_FILES) \
                         typical $::env(TC_NLDM_LIB_FILES)] {
  foreach lib $libs {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(FLOW_SDC)
source $::env(PLATFORM_DIR)/setRC.tcl
read_spef $::env(RESULTS_DIR)/6_final.spef
set_propagated_clock [all_clocks]

set period [get_property [get_clocks clk4] period]
puts "vibra period_ps $period"
foreach corner {slow fast} {
  puts "vibra setup_slack_ps $corner [format %.2f [expr {[sta::worst_slack_scene [sta::find_scene $corner] max] * 1e12}]]"
  puts "vibra hold_slack_ps $corner [format %.2f [expr {[sta::worst_slack_scene [sta::find_scene $corner] min] * 1e12}]]"
}

# library slew and capacitance limits, the analog outputs' loads included; the fanout count crashes this openroad
puts "vibra slew_violations [sta::max_slew_violation_count]"
puts "vibra capacitance_violations [sta::max_capacitance_violation_count]"

# logic cells and their area, without fill, tap, tie and decap cells
set cells 0
set cell_area 0.0
set block [ord::get_db_block]
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  if {[$master getType] == "CORE" && ![$master isFiller]} {
    incr cells
    set cell_area [expr {$cell_area + [$master getWidth] * [$master getHeight]}]
  }
}
set dbu [$block getDbUnitsPerMicron]
set die [$block getDieArea]
puts "vibra cells $cells"
puts "vibra cell_area_um2 [format %.2f [expr {$cell_area / $dbu / $dbu}]]"
puts "vibra die_area_um2 [format %.2f [expr {[$die dx] * [$die dy] / double($dbu) / $dbu}]]"

# vectorless: inputs toggle on a tenth of the clock edges, registers propagate
set_power_activity -input -activity 0.1
set power [sta::design_power [sta::find_scene typical]]
foreach group {total sequential combinational clock} first {0 4 8 12} {
  puts "vibra power_uw $group [format %.2f [expr {[lindex $power [expr {$first + 3}]] * 1e6}]]"
}
report_power -scene typical
report_checks -path_delay max -scenes slow -format full_clock_expanded
report_checks -path_delay min -scenes fast -format full_clock_expanded
