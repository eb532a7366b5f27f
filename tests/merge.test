package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
set work [makeDirectory merge_work]

proc merge {case} {
    global root work
    set merged [file join $work $case]
    exec tclsh [file join $root tools merge_fingers.tcl] [file join $root tests cases $case] $merged
    set handle [open $merged r]
    set text [read $handle]
    close $handle
    return $text
}

test merge-fingers {three fingers, one reversed, become one device with their areas summed} -body {
    set text [merge fingers.spice]
    set devices [regexp -all -inline -line {^X\d+ .*nfet.*$} $text]
    list [llength $devices] [lindex $devices 0]
} -result {1 {X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=10 pd=100 as=11 ps=110 w=15 l=0.15 nf=3}}

test merge-other-lines {resistors and capacitors pass unchanged} -body {
    set text [merge fingers.spice]
    list [regexp -line {^X3 A VDD sky130_fd_pr__res_generic_po w=10 l=31.1$} $text] \
        [regexp -line {^C0 A VSS 1.5f$} $text]
} -result {1 1}

test merge-unknown-parameter {a parameter the merge would drop fails} -body {
    merge fingers_unknown.spice
} -returnCodes error -match glob -result {*parameter sa of X2 would be lost*}

test merge-multiplied {a multiplied finger fails} -body {
    merge fingers_multiplied.spice
} -returnCodes error -match glob -result {*parameter m of X2 would be lost*}

test merge-missing-file {a missing extraction fails} -body {
    merge no_such_netlist.spice
} -returnCodes error -match glob -result {*no_such_netlist*}

cleanupTests
