package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory sweep_work]
set script [file join $root tools sweep_choose.tcl]

# ring files of two corners: overshoot falls with pea and grows away from
# each corner's best delay code with the given curvature
proc rings {best_a best_b curve_b} {
    global work
    foreach corner {a b} base {25.0 24.0} best [list $best_a $best_b] curve [list 0.3 $curve_b] {
        set handle [open [file join $work $corner.ring.csv] w]
        puts $handle "dly,pea,overshoot_pct,over_rise_pct,over_fall_pct,d_start_ps"
        puts $handle "0,0,$base,$base,1,"
        for {set dly 0} {$dly <= 7} {incr dly} {
            for {set pea 1} {$pea <= 7} {incr pea} {
                set value [expr {$base - $pea + $curve * ($dly - $best) ** 2}]
                puts $handle "$dly,$pea,$value,$value,1,0"
            }
        }
        close $handle
    }
}

# prbs7 files: every candidate passes but those given as {dly pea corner fall}
proc prbs7 {pairs slow} {
    global work
    foreach corner {a b} {
        set handle [open [file join $work $corner.prbs7.csv] w]
        puts $handle "dly,pea,dj_ps,bit_errors,rise_ps,fall_ps"
        foreach pair $pairs {
            set fall 80
            foreach entry $slow {
                if {[lrange $entry 0 2] eq [list {*}$pair $corner]} {set fall [lindex $entry 3]}
            }
            puts $handle "[join $pair ,],20,0,75,$fall"
        }
        close $handle
    }
}

proc table {} {
    global work
    set handle [open [file join $work codes.csv] w]
    puts $handle "process,dly,pea,source\nxx,0,0,none\nyy,1,1,none"
    close $handle
}

proc choose {args} {
    global script work
    exec tclsh $script -results $work -table [file join $work codes.csv] -records $work {*}$args
}

proc read_file {name} {
    global work
    set handle [open [file join $work $name] r]
    set text [read $handle]
    close $handle
    return $text
}

# 2 7 has the third lowest worst overshoot (18.4%), but at b it lies 1.05
# points above 3 7
test sweep-candidates {pairs ranked by their worst overshoot over the corners} -body {
    rings 3 4 0.35
    choose candidates xx 3 a b
    read_file xx.candidates
} -result "3 7\n4 7\n3 6\n"

test sweep-neighbour {a delay code more than 0.5 point above a neighbour at any corner is passed over} -body {
    rings 3 4 0.7
    choose candidates xx 2 a b
    read_file xx.candidates
} -result "4 7\n4 6\n"

test sweep-choose {the best pair that prbs7 passes everywhere becomes the process's row} -body {
    rings 3 4 0.35
    table
    prbs7 {{3 7} {4 7}} {}
    choose choose xx a b
    lindex [split [read_file codes.csv] \n] 1
} -match glob -result {xx,3,7,swept on * at a b; worst overshoot 18.0% (pulse off 25.0%), prbs7 dj 20.0 ps, fall 80.0 ps}

test sweep-choose-slow {a pair whose fall misses at one corner gives way to the next} -body {
    rings 3 4 0.35
    table
    prbs7 {{3 7} {4 7}} {{3 7 b 91}}
    choose choose xx a b
    list [lindex [split [read_file codes.csv] \n] 1] [lindex [split [read_file codes.csv] \n] 2]
} -match glob -result {{xx,4,7,swept on *} yy,1,1,none}

test sweep-record {the record holds the chosen pair and its neighbours at every corner} -body {
    rings 3 4 0.35
    table
    prbs7 {{3 7} {4 7}} {}
    choose choose xx a b
    set text [read_file xx.csv]
    list [regexp -all -line {^ring,} $text] [regexp -all -line {^prbs7,} $text] \
        [regexp -all -line {^chosen,3,7,} $text] [regexp -all -line {^earlier,2,7,} $text] [regexp -all -line {^later,4,7,} $text]
} -result {114 4 2 2 2}

test sweep-none-passes {no pair passing prbs7 fails, with the record kept} -body {
    rings 3 4 0.35
    table
    prbs7 {{3 7}} {{3 7 a 95}}
    file delete [file join $work xx.csv]
    list [catch {choose choose xx a b} message] [string match "*no candidate*" $message] \
        [file exists [file join $work xx.csv]] [lindex [split [read_file codes.csv] \n] 1]
} -result {1 1 1 xx,0,0,none}

test sweep-missing-ring {a corner without its ring file fails} -body {
    rings 3 4 0.35
    choose candidates xx 2 a b c
} -returnCodes error -match glob -result {*no file*c.ring.csv*}

test sweep-garbled-ring {an overshoot that is not a number fails} -body {
    rings 3 4 0.35
    set handle [open [file join $work b.ring.csv] a]
    puts $handle "5,5,nan?,1,1,0"
    close $handle
    choose candidates xx 2 a b
} -returnCodes error -match glob -result {*overshoot*}

cleanupTests
