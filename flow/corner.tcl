set corner $::env(TIMING_CORNER)
set report $::env(REPORTS_DIR)/timing_$corner.rpt

# one corner's liberty only
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
source $::env(SET_RC_TCL)
read_spef $::env(RESULTS_DIR)/6_final.spef

set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] == "CORE"} {
        incr cells
    }
}
set die [$block getDieArea]
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
proc area_um2 {box micron} {
    expr {double([$box dx]) * [$box dy] / $micron / $micron}
}

sta::redirect_file_begin $report
puts "corner $corner"
report_units
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
report_tns -digits 2
puts "logic cells $cells"
puts "die area [format %.1f [area_um2 $die $micron]] um2"
puts "core area [format %.1f [area_um2 $core $micron]] um2"
report_design_area
report_power
sta::redirect_file_end
