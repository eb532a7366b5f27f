package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl prbs.tcl]
source [file join $root tcl measure.tcl]
source [file join $root tests synthetic.tcl]

set work [makeDirectory measure_work]
set ui 400e-12
set pattern [ldd::prbs::framed [ldd::prbs::prbs7] 20 8]

proc measure {offsets {rise 60e-12} {fall 60e-12} {latency 150e-12} {bits ""} {durations {}}} {
    global work ui pattern
    if {$bits eq ""} {set bits $pattern}
    set path [file join $work wave.txt]
    synthetic_wave $path $bits $ui $latency $rise $fall 20.0 51.0 $offsets $durations
    return [ldd::measure::pattern [ldd::measure::read_wave $path] $bits 0.0 $ui 20 127]
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# first transition in the measured bits
set first_edge 0
for {set i 21} {$i < 147} {incr i} {
    if {[lindex $pattern $i] != [lindex $pattern [expr {$i - 1}]]} {
        if {$first_edge == 0} {set first_edge $i}
        set last_edge $i
    }
}

# edges of the measured bits: after the longest runs, after isolated bits,
# and every one
set edge_count 0
for {set i 20} {$i < 147} {incr i} {
    set bit [lindex $pattern $i]
    if {$bit == [lindex $pattern $i-1]} continue
    incr edge_count
    set isolated [expr {[lindex $pattern $i-2] == $bit}]
    if {$bit == 0 && $isolated} {lappend after_isolated_one $i}
    if {$bit == 1 && $isolated} {lappend after_isolated_zero $i}
    if {$bit == 0} {lappend falls $i} else {lappend rises $i}
}
lassign [ldd::prbs::longest_run [lrange $pattern 20 146] 1] run1_start run1_length
set longest_fall [expr {20 + $run1_start + $run1_length}]

test prbs7-length {one period, balanced} -body {
    set bits [ldd::prbs::prbs7]
    list [llength $bits] [llength [lsearch -all $bits 1]] [ldd::prbs::longest_run $bits 1] [lindex [ldd::prbs::longest_run $bits 0] 1]
} -result {127 64 {120 7} 6}

test short-pattern {56 bits: the last 12 of prbs7, then its first 44} -body {
    set bits [ldd::prbs::short]
    set prbs [ldd::prbs::prbs7]
    list [llength $bits] [expr {[lrange $bits 0 11] eq [lrange $prbs end-11 end]}] \
        [expr {[lrange $bits 12 end] eq [lrange $prbs 0 43]}]
} -result {56 1 1}

test clean-pattern {no jitter, no errors, edges as drawn} -body {
    set figures [measure {}]
    list [near [dict get $figures dj_ps] 0 0.05] [dict get $figures bit_errors] \
        [near [dict get $figures rise_ps] 60 0.5] [near [dict get $figures fall_ps] 60 0.5] \
        [near [dict get $figures latency_ps] 150 0.5]
} -result {1 0 1 1 1}

test jitter-known {one edge 12 ps late, one 8 ps early: 20 ps} -body {
    set figures [measure [dict create $first_edge 12e-12 $last_edge -8e-12]]
    near [dict get $figures dj_ps] 20 0.1
} -result 1

test jitter-order {the same spread with the early edge first} -body {
    set figures [measure [dict create $first_edge -8e-12 $last_edge 12e-12]]
    near [dict get $figures dj_ps] 20 0.1
} -result 1

test jitter-one-sided {a single late edge of 25 ps} -body {
    set figures [measure [dict create $last_edge 25e-12]]
    near [dict get $figures dj_ps] 25 0.1
} -result 1

test jitter-latency-free {latency moves no figure} -body {
    set a [measure [dict create $first_edge 10e-12] 60e-12 60e-12 90e-12]
    set b [measure [dict create $first_edge 10e-12] 60e-12 60e-12 290e-12]
    list [near [dict get $a dj_ps] [dict get $b dj_ps] 0.1] [dict get $b bit_errors]
} -result {1 0}

test edges-unequal {rise 50 ps and fall 80 ps are told apart} -body {
    set figures [measure {} 50e-12 80e-12]
    list [near [dict get $figures rise_ps] 50 0.5] [near [dict get $figures fall_ps] 80 0.5]
} -result {1 1}

test edges-swapped {rise 80 ps and fall 50 ps} -body {
    set figures [measure {} 80e-12 50e-12]
    list [near [dict get $figures rise_ps] 80 0.5] [near [dict get $figures fall_ps] 50 0.5]
} -result {1 1}

test edges-every {every edge of the measured bits is timed} -body {
    set figures [measure {}]
    list [dict get $figures edges] [expr {$edge_count > 60}] [lindex $falls 0] [dict get $figures fall_bit]
} -result [list $edge_count 1 [lindex $falls 0] [lindex $falls 0]]

test edges-slow-isolated {a slow fall after an isolated one, not after the longest run, is the figure} -body {
    set slow [lindex $after_isolated_one 2]
    set figures [measure {} 60e-12 60e-12 150e-12 "" [dict create $slow 75e-12]]
    list [expr {$slow != $longest_fall}] [near [dict get $figures fall_ps] 75 0.5] \
        [expr {[dict get $figures fall_bit] == $slow}] [near [dict get $figures rise_ps] 60 0.5]
} -result {1 1 1 1}

test edges-slow-rise {a slow rise after an isolated zero is the rise, the falls stay} -body {
    set slow [lindex $after_isolated_zero end]
    set figures [measure {} 60e-12 60e-12 150e-12 "" [dict create $slow 82e-12]]
    list [near [dict get $figures rise_ps] 82 0.5] [expr {[dict get $figures rise_bit] == $slow}] \
        [near [dict get $figures fall_ps] 60 0.5]
} -result {1 1 1}

test edges-worst-first {of two slow falls the slower one is reported, slower first} -body {
    set a [lindex $falls 3]
    set b [lindex $falls end-3]
    set figures [measure {} 60e-12 60e-12 150e-12 "" [dict create $a 78e-12 $b 70e-12]]
    list [near [dict get $figures fall_ps] 78 0.5] [expr {[dict get $figures fall_bit] == $a}]
} -result {1 1}

test edges-worst-last {of two slow falls the slower one is reported, slower last} -body {
    set a [lindex $falls 3]
    set b [lindex $falls end-3]
    set figures [measure {} 60e-12 60e-12 150e-12 "" [dict create $a 70e-12 $b 78e-12]]
    list [near [dict get $figures fall_ps] 78 0.5] [expr {[dict get $figures fall_bit] == $b}]
} -result {1 1}

test edges-isolated-short {an isolated one that never reaches 80% has no edge times} -body {
    set path [file join $work clipped.txt]
    synthetic_wave $path $pattern $ui 150e-12 60e-12 60e-12 20.0 51.0
    set one [expr {[lindex $after_isolated_one 1] - 1}]
    lassign [ldd::measure::read_wave $path] times values
    set from [expr {$one * $ui}]
    set to [expr {$from + 2 * $ui}]
    set handle [open $path w]
    # the ramps of the isolated one stop at 70% of the swing
    foreach time $times value $values {
        if {$time > $from && $time < $to} {set value [expr {min($value, 20.0 + 0.7 * 31.0)}]}
        puts $handle "$time $value"
    }
    close $handle
    set figures [ldd::measure::pattern [ldd::measure::read_wave $path] $pattern 0.0 $ui 20 127]
    list [dict get $figures bit_errors] [dict get $figures rise_ps] [dict get $figures fall_ps] \
        [string match "*reaches 20-80%*" [dict get $figures edge_fault]]
} -result {0 {} {} 1}

test bit-errors-flipped {two flipped bits are counted} -body {
    set bits $pattern
    lset bits 40 [expr {1 - [lindex $bits 40]}]
    lset bits 90 [expr {1 - [lindex $bits 90]}]
    set path [file join $work wave.txt]
    synthetic_wave $path $bits $ui 150e-12 60e-12 60e-12 20.0 51.0
    set figures [ldd::measure::pattern [ldd::measure::read_wave $path] $pattern 0.0 $ui 20 127]
    dict get $figures bit_errors
} -result 2

test levels {settled levels read at the run ends} -body {
    set figures [measure {}]
    list [near [dict get $figures high] 51 1e-6] [near [dict get $figures low] 20 1e-6]
} -result {1 1}

test missing-file {a missing waveform fails} -body {
    ldd::measure::read_wave [file join $work no_such_wave.txt]
} -returnCodes error -match glob -result {no waveform file*}

test garbled-file {a garbled line fails} -body {
    ldd::measure::read_wave [file join $root tests cases garbled_wave.txt]
} -returnCodes error -match glob -result {*not a time and a value*}

test backwards-file {time running backwards fails} -body {
    ldd::measure::read_wave [file join $root tests cases backwards_wave.txt]
} -returnCodes error -match glob -result {*backwards*}

test short-file {too few points fail} -body {
    ldd::measure::read_wave [file join $root tests cases short_wave.txt]
} -returnCodes error -match glob -result {*only 2 points*}

test flat-wave {a die current that never switches fails} -body {
    set path [file join $work flat.txt]
    set handle [open $path w]
    for {set i 0} {$i < 200} {incr i} {puts $handle "[expr {$i * 400e-12}] 20.0"}
    close $handle
    ldd::measure::pattern [ldd::measure::read_wave $path] $pattern 0.0 $ui 20 127
} -returnCodes error -match glob -result {*crossings*}


test settling-step {swing growing by a known exponential settles when expected} -body {
    # modulation steps from 15 to 16 mA at 20 ns and creeps in with 2 ns time constant
    set bits [concat {*}[lrepeat 25 {0 0 0 1 1 1}]]
    set path [file join $work step.txt]
    set handle [open $path w]
    for {set i 0} {$i < 6000} {incr i} {
        set time [expr {$i * 10e-12}]
        set index [expr {int(($time - 150e-12) / $ui)}]
        if {$index < 0} {set index 0}
        set bit [lindex $bits $index]
        set swing [expr {$time < 20e-9 ? 15.0 : 16.0 - exp(-($time - 20e-9) / 2e-9)}]
        puts $handle "$time [expr {20.0 + $bit * $swing}]"
    }
    close $handle
    # ones are judged at the ends of their runs, 1.55 ns after the step (46% of
    # 1 mA short) and 3.95 ns after it (14%, inside 1% of 16 mA); with a 4 ns
    # time constant the second would fail too
    set settle [ldd::measure::settling [ldd::measure::read_wave $path] $bits 0.0 $ui 20e-9 0.01 16.0]
    list [expr {$settle > 1.5e-9}] [expr {$settle < 1.6e-9}]
} -result {1 1}

test settling-none {a step that is complete at once settles at once} -body {
    set bits [concat {*}[lrepeat 25 {0 0 0 1 1 1}]]
    set path [file join $work flat_step.txt]
    synthetic_wave $path $bits $ui 150e-12 60e-12 60e-12 20.0 36.0
    ldd::measure::settling [ldd::measure::read_wave $path] $bits 0.0 $ui 20e-9 0.01 16.0
} -result 0.0


test settling-short {a modulation that stays 10% short never settles} -body {
    set bits [concat {*}[lrepeat 25 {0 0 0 1 1 1}]]
    set path [file join $work short_step.txt]
    synthetic_wave $path $bits $ui 150e-12 60e-12 60e-12 20.0 34.4
    set settle [ldd::measure::settling [ldd::measure::read_wave $path] $bits 0.0 $ui 20e-9 0.01 16.0]
    expr {$settle > 30e-9}
} -result 1


test inverted-output {an inverted die current is all errors and has no edges} -body {
    set path [file join $work inverted.txt]
    synthetic_wave $path $pattern $ui 150e-12 60e-12 60e-12 51.0 20.0
    set figures [ldd::measure::pattern [ldd::measure::read_wave $path] $pattern 0.0 $ui 20 127]
    list [expr {[dict get $figures bit_errors] > 40}] [dict get $figures rise_ps] [dict get $figures fall_ps] \
        [expr {[dict get $figures edge_fault] ne ""}]
} -result {1 {} {} 1}

cleanupTests
