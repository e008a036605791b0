set corner $::env(TIMING_CORNER)
set report $::env(REPORTS_DIR)/timing_$corner.rpt

# one corner's liberty only
foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty $lib
}
set database $::env(TIMING_DATABASE)
read_db $::env(RESULTS_DIR)/$database
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
source $::env(SET_RC_TCL)

# a routed database has its extraction, a placed one only estimates
if {$database == "6_final.odb"} {
    read_spef $::env(RESULTS_DIR)/6_final.spef
} else {
    estimate_parasitics -placement
}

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
# the set_max_delay paths of the clock-domain crossings, alone
set crossings [find_timing_paths -path_delay max -group_path_count 1 -path_group {{path delay}}]
if {[llength $crossings] != 1} {
    error "expected one worst crossing path, found [llength $crossings]"
}
puts "worst crossing slack max [format %.2f [get_property [lindex $crossings 0] slack]]"
puts "logic cells $cells"
puts "die area [format %.1f [area_um2 $die $micron]] um2"
puts "core area [format %.1f [area_um2 $core $micron]] um2"
report_design_area
report_power
sta::redirect_file_end
