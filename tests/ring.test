package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
source [file join $root tcl ring.tcl]

set work [makeDirectory ring_work]

# straight lines between corner points, as {time value ...}
proc piecewise {points time} {
    foreach {t0 v0} [lrange $points 0 end-2] {t1 v1} [lrange $points 2 end] {
        if {$t1 eq ""} break
        if {$time >= $t0 && $time <= $t1} {
            return [expr {$t1 == $t0 ? $v1 : $v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
    }
    return [lindex $points end]
}

# one edge each way with known overshoots; rise and fall peaks are given in mA
proc ring_file {path rise_peak fall_trough} {
    set waves [dict create \
        imon [list 0 20 3.1e-9 20 3.16e-9 51 3.3e-9 $rise_peak 3.5e-9 51 6.1e-9 51 6.16e-9 20 6.3e-9 $fall_trough 6.5e-9 20 8e-9 20] \
        pad {0 1.6 3.1e-9 1.6 3.3e-9 0.95 3.6e-9 1.6 8e-9 1.6} \
        cascode {0 0.5e-3 3.1e-9 0.5e-3 3.16e-9 31e-3 3.4e-9 29.45e-3 3.6e-9 31e-3 8e-9 31e-3} \
        dp {0 1.3 3.04e-9 1.3 3.06e-9 1.7 8e-9 1.7} \
        dn {0 1.7 3.04e-9 1.7 3.06e-9 1.3 8e-9 1.3} \
        ddp {0 1.3 8e-9 1.3} \
        ddn {0 1.7 8e-9 1.7} \
        xp {0 1.2 3.3e-9 1.2 3.4e-9 1.75 3.5e-9 1.2 8e-9 1.2} \
        xn {0 1.2 8e-9 1.2} \
        ta {0 0.3 8e-9 0.3} \
        tb {0 0.3 8e-9 0.3}]
    set handle [open $path w]
    for {set step 0} {$step <= 1600} {incr step} {
        set time [expr {$step * 5e-12}]
        set line [list $time]
        foreach name [dict keys $ldd::ring::vectors] {
            lappend line [piecewise [dict get $waves $name] $time]
        }
        puts $handle [join $line]
    }
    close $handle
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

test ring-known {rise 7 mA and fall 4.65 mA over a 31 mA swing} -body {
    set path [file join $work ring.txt]
    ring_file $path 58 15.35
    set figures [ldd::ring::figures $path]
    list [near [dict get $figures over_rise] 22.58 0.05] [near [dict get $figures over_fall] 15.0 0.05] \
        [near [dict get $figures overshoot] 22.58 0.05] [near [dict get $figures pad_min] 0.95 0.001] \
        [near [dict get $figures d_start_ps] -80 0.5] [near [dict get $figures sag] 5.0 0.05] \
        [near [dict get $figures stress] 1.75 0.001]
} -result {1 1 1 1 1 1 1}

test ring-fall-worse {the falling edge's overshoot is the worst when it is larger} -body {
    set path [file join $work ring_fall.txt]
    ring_file $path 54.1 12.25
    set figures [ldd::ring::figures $path]
    list [near [dict get $figures over_rise] 10.0 0.05] [near [dict get $figures over_fall] 25.0 0.05] \
        [near [dict get $figures overshoot] 25.0 0.05]
} -result {1 1 1}

test ring-missing {a missing ring file fails} -body {
    ldd::ring::figures [file join $work none.txt]
} -returnCodes error -match glob -result {no waveform file*}

test ring-columns {a line with a column missing fails} -body {
    set path [file join $work ring_short_line.txt]
    ring_file $path 58 15.35
    set handle [open $path a]
    puts $handle "8.1e-9 1 2 3"
    close $handle
    ldd::ring::figures $path
} -returnCodes error -match glob -result {*expected 12 columns*}

test ring-garbled {a field that is not a number fails} -body {
    set path [file join $work ring_garbled.txt]
    ring_file $path 58 15.35
    set handle [open $path a]
    puts $handle "8.1e-9 [lrepeat 10 1] nan-ish"
    close $handle
    ldd::ring::figures $path
} -returnCodes error -match glob -result {*not a number*}

test extreme-order {the extreme is found whichever comes first} -body {
    set up [list {0 1 2 3} {1 5 2 1}]
    set down [list {0 1 2 3} {1 2 5 1}]
    list [ldd::measure::extreme $up 0 3 max] [ldd::measure::extreme $down 0 3 max] \
        [ldd::measure::extreme $up 0 3 min] [ldd::measure::extreme $up 1.5 3 min]
} -result {{5 1} {5 2} {1 0} {1 3}}

test first-crossing-direction {rising and falling crossings are told apart} -body {
    set wave [list {0 1 2 3 4} {0 2 0 2 0}]
    list [ldd::measure::first_crossing $wave 1 0 1] [ldd::measure::first_crossing $wave 1 0 -1] \
        [ldd::measure::first_crossing $wave 1 1 1]
} -result {0.5 1.5 2.5}

cleanupTests
