# One corner's timing and power of the routed logic, in its own session (bench/flow.py):
#   openroad -exit -no_init -threads 1 flow/sta.tcl
# with THULC8_ODB (6_final.odb), THULC8_SPEF (the flow's extraction, 6_final.spef), THULC8_LIB
# (that corner's Liberty), THULC8_SDC (flow/constraint.sdc) and THULC8_CORNER set. Prints
# name = value lines for the bench; the paths go to the log.
read_liberty $::env(THULC8_LIB)
read_db $::env(THULC8_ODB)
# The tree is built: clocks propagated, port budgets from the registers' mean arrival; the SPEF
# after the SDC, so that its loads are timed with the extracted nets.
set ::clock_tree_built 1
source $::env(THULC8_SDC)
read_spef $::env(THULC8_SPEF)

puts "== check_setup"
check_setup -verbose
puts "== setup"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== hold"
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
puts "== power (activity: 0.1 a clock period at the inputs, as OpenSTA's default; clk 125 MHz, tap 80 MHz)"
set_power_activity -input -activity 0.1 -duty 0.5
report_power -digits 6
puts "== figures"
set c $::env(THULC8_CORNER)
puts "setup_slack_${c}_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "hold_slack_${c}_ns = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
# cells with a function (fill left out) and the core's area
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ne "CORE_SPACER"} { incr cells }
}
set core [$block getCoreArea]
set dbu [$block getDbUnitsPerMicron]
puts "logic_cells = $cells"
puts "logic_core_area_um2 = [format %.1f [expr {double([$core dx]) * [$core dy] / $dbu / $dbu}]]"

