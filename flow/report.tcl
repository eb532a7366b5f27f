set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logic.tcl]

set results $::env(RESULTS_DIR)
set logs $::env(LOG_DIR)
set reports $::env(REPORTS_DIR)

# detailed routing and the antenna check after it
set drc [ldd::logic::drc_count [file join $reports 5_route_drc.rpt]]
set logged [ldd::logic::route_drc [file join $logs 5_2_route.log]]
if {$drc != $logged} {
    error "the DRC report holds $drc violations and the route log $logged"
}
set antenna [ldd::logic::antenna_nets [file join $logs 5_2_route.log]]

# final database at both corners, with the flow's own extraction
define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
    foreach library $::env([string toupper $corner]_LIB_FILES) {
        read_liberty -corner $corner $library
    }
}
read_db [file join $results 6_final.odb]
read_sdc $::env(SDC_FILE)
read_spef [file join $results 6_final.spef]
set_propagated_clock [all_clocks]

# signal nets with two pins or more and no wire
set block [ord::get_db_block]
set unrouted 0
foreach net [$block getNets] {
    if {[$net getSigType] in {POWER GROUND}} continue
    if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
    if {[$net getWire] eq "NULL"} {
        incr unrouted
    }
}

set setup {}
set hold {}
foreach corner $::env(CORNERS) {
    dict set setup $corner [sta::worst_slack -max -corner $corner]
    dict set hold $corner [sta::worst_slack -min -corner $corner]
}
lassign [ldd::logic::worst $setup] setup_corner setup_slack
lassign [ldd::logic::worst $hold] hold_corner hold_slack

# cells other than taps and fillers
set cells 0
set area 0.0
foreach instance [$block getInsts] {
    set master [$instance getMaster]
    if {[$master isFiller] || [string match *tapvpwrvgnd* [$master getName]]} continue
    incr cells
    set area [expr {$area + [$master getWidth] * [$master getHeight] / 1e6}]
}

set lines [list \
    "routing: $drc DRC violations, $antenna nets with antenna violations, $unrouted unrouted nets" \
    [format "cells: %d, %.1f um2 without taps and fillers" $cells $area]]
foreach corner $::env(CORNERS) {
    lappend lines [format "slack at %s: setup %.3f ns, hold %.3f ns" $corner \
        [dict get $setup $corner] [dict get $hold $corner]]
}
lappend lines "worst setup at $setup_corner, worst hold at $hold_corner" \
    "violations = [expr {$drc + $antenna + $unrouted}]" \
    [format "setup_slack_ns = %.4f" $setup_slack] \
    [format "hold_slack_ns = %.4f" $hold_slack]
set handle [open [file join $::env(WORK_HOME) figures.txt] w]
puts $handle [join $lines \n]
close $handle
