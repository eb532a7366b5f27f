package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl stimulus.tcl]
source [file join $root tcl register.tcl]

# level of one input at time, from its {time level} changes
proc level_at {changes time} {
    set level ""
    foreach change $changes {
        lassign $change at value
        if {$at > $time} break
        set level $value
    }
    return $level
}

# the register as its RTL reads: at each TCK rising edge, SHIFT moves SDI
# into bit 0 and UPDATE copies bits 0 to 3; returns the pins' word
proc register_pins {levels} {
    set shift_reg 0
    set update_reg 0
    set previous 0
    foreach change [dict get $levels tck] {
        lassign $change time value
        if {$value == 1 && $previous == 0 && [level_at [dict get $levels rst_n] $time] == 1} {
            set old $shift_reg
            if {[level_at [dict get $levels shift] $time]} {
                set shift_reg [expr {(($shift_reg << 1) | [level_at [dict get $levels sdi] $time]) & 0xff}]
            }
            if {[level_at [dict get $levels update] $time]} {
                set update_reg [expr {$old & 0xf}]
            }
        }
        set previous $value
    }
    return $update_reg
}

test word-pins {each pin's bit of the update register} -body {
    list [ldd::register::word {FORCE_EN FORCE_VAL}] [ldd::register::word {FORCE_EN}] \
        [ldd::register::word {PE_OFF}] [ldd::register::word {REP_EN}] [ldd::register::word {}]
} -result {3 1 4 8 0}

test word-unknown {a pin the register does not drive} -body {
    ldd::register::word {FORCE_EN SDO}
} -returnCodes error -result {no test pin SDO}

test schedule-edges {eight shifts and an update, inputs steady half a period before each edge} -body {
    set levels [ldd::register::schedule 1e-9 {{10e-9 0x03}} 1e-9]
    set rising [lmap change [dict get $levels tck] {expr {[lindex $change 1] ? [lindex $change 0] : [continue]}}]
    set bits [lmap time [lrange $rising 0 7] {level_at [dict get $levels sdi] $time}]
    list [llength $rising] $bits [level_at [dict get $levels update] [lindex $rising 8]] \
        [level_at [dict get $levels shift] [lindex $rising 8]] \
        [expr {abs([lindex $rising 8] - [ldd::register::update_time 10e-9 1e-9]) < 1e-15}]
} -result {9 {0 0 0 0 0 0 1 1} 1 0 1}

test schedule-sequence {the last command's pins stand after four commands} -body {
    set commands {}
    set start 2e-9
    set results {}
    foreach pins {{FORCE_EN FORCE_VAL} {FORCE_EN} {PE_OFF} {REP_EN}} {
        lappend commands [list $start [ldd::register::word $pins]]
        lappend results [register_pins [ldd::register::schedule 1e-9 $commands 1e-9]]
        set start [expr {$start + 12e-9}]
    }
    set results
} -result {3 1 4 8}

test schedule-overlap {a command that starts before the last one ends} -body {
    ldd::register::schedule 1e-9 {{2e-9 1} {6e-9 2}} 1e-9
} -returnCodes error -result {command at 6e-9 starts before the last one ends}

test source-ramps {a pwl point pair at each change, none where the level stays} -body {
    ldd::register::input_source vsdi sdi {{0 0} {1e-9 1} {2e-9 1} {3e-9 0}} 1e-10
} -result "vsdi sdi 0 pwl(\n+ 0 0\n+ 1e-09 0\n+ 1.1e-09 {vdd}\n+ 3e-09 {vdd}\n+ 3.1e-09 0\n+ )"

cleanupTests
