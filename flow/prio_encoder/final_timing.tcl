# Final timing, routing and area of prio_encoder

proc required {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
    return $::env($name)
}

proc figure {name value} {
    puts [format "%s = %.4f" $name $value]
}

set results [required RESULTS_DIR]
set reports [required REPORTS_DIR]

# load the routed design at both corners
read_db $results/6_final.odb
define_corners slow fast
foreach lib [required SLOW_LIB_FILES] {
    read_liberty -corner slow $lib
}
foreach lib [required FAST_LIB_FILES] {
    read_liberty -corner fast $lib
}
read_sdc [required ENCODER_SDC]
set_propagated_clock [all_clocks]

# The flow has one set of extraction rules, so both corners take the same parasitics.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file [required RCX_RULES]
write_spef $results/final_timing.spef
foreach corner {slow fast} {
    read_spef -corner $corner $results/final_timing.spef
}

# report the worst slack at each corner
set setup {}
set hold {}
foreach corner {slow fast} {
    set corner_setup [worst_slack -max -corner $corner]
    set corner_hold [worst_slack -min -corner $corner]
    figure setup_slack_${corner}_ns $corner_setup
    figure hold_slack_${corner}_ns $corner_hold
    lappend setup $corner_setup
    lappend hold $corner_hold
    report_checks -path_delay max -corner $corner -format full_clock_expanded -fields {slew cap fanout}
    report_checks -path_delay min -corner $corner -format full_clock_expanded -fields {slew cap fanout}
}
report_check_types -max_slew -max_capacitance -max_fanout -violators
figure setup_slack_ns [tcl::mathfunc::min {*}$setup]
figure hold_slack_ns [tcl::mathfunc::min {*}$hold]

# Count the markers of the router's last pass. Its report is empty when the route is clean.
set drc_report $reports/5_route_drc.rpt
if {![file exists $drc_report]} {
    error "no detailed-route report $drc_report"
}
set stream [open $drc_report]
set markers [regexp -all -line {^\s*violation type:} [read $stream]]
close $stream
set antennas [check_antennas -report_file $reports/final_antennas.log]
puts "drc_markers = $markers"
puts "antenna_violations = $antennas"
puts "violations = [expr {$markers + $antennas}]"

# sum the cell area without fillers, and give the outlines
set block [ord::get_db_block]
set units [[ord::get_db_tech] getDbUnitsPerMicron]
set cell_area 0.0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {![$master isFiller]} {
        set cell_area [expr {$cell_area + double([$master getWidth]) * [$master getHeight] / $units / $units}]
    }
}
set core [$block getCoreArea]
set die [$block getDieArea]
figure area_um2 $cell_area
figure core_width_um [expr {double([$core dx]) / $units}]
figure core_height_um [expr {double([$core dy]) / $units}]
figure die_width_um [expr {double([$die dx]) / $units}]
figure die_height_um [expr {double([$die dy]) / $units}]
