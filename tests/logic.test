package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl logic.tcl]
set cases [file join $root tests cases]

# figures printed by a bench
test figure-read {the one line of the name} -body {
    ldd::logic::figure "compared 12 times\nfailures = 3\nunknown_outputs = 0\n" failures
} -result 3

test figure-other {a longer name that ends alike is not read} -body {
    ldd::logic::figure "unknown_failures = 9\nfailures = 0\n" failures
} -result 0

test figure-missing {no line fails} -body {
    ldd::logic::figure "compared 12 times\n" failures
} -returnCodes error -match glob -result {no line failures*}

test figure-twice {two lines fail} -body {
    ldd::logic::figure "failures = 0\nfailures = 0\n" failures
} -returnCodes error -match glob -result {more than one*}

test figure-unknown {a value that is not a count fails} -body {
    ldd::logic::figure "failures = x\n" failures
} -returnCodes error -match glob -result {*not a count*}

# routing reports and logs
test drc-records {one count for each record} -body {
    ldd::logic::drc_count [file join $cases route_drc_two.rpt]
} -result 2

test drc-empty {an empty report is a clean route} -setup {
    set path [makeFile {} empty_drc.rpt]
} -body {
    ldd::logic::drc_count $path
} -result 0

test drc-garbled {text with no record fails} -body {
    ldd::logic::drc_count [file join $cases route_drc_garbled.rpt]
} -returnCodes error -match glob -result {*no violation records*}

test drc-missing {a missing report fails} -body {
    ldd::logic::drc_count [file join $cases no_such_drc.rpt]
} -returnCodes error -match glob -result {cannot read*}

test route-last {the last count of the log, whether it rose or fell} -body {
    set log [file join $cases route_log.txt]
    list [ldd::logic::route_drc $log] [ldd::logic::antenna_nets $log]
} -result {2 3}

test route-absent {a log without the message fails} -body {
    ldd::logic::antenna_nets [file join $cases route_drc_two.rpt]
} -returnCodes error -match glob -result {*no line matches*}

# worst slack over corners
test worst-order {the least slack in either order} -body {
    list [ldd::logic::worst {slow 0.35 fast 0.25}] [ldd::logic::worst {slow -0.1 fast 0.25}]
} -result {{fast 0.25} {slow -0.1}}

test worst-untimed {an infinite slack, as of an unconstrained design, fails} -body {
    ldd::logic::worst {slow 1e+30 fast 0.2}
} -returnCodes error -match glob -result {*not a timed value*}

test worst-empty {no corner fails} -body {
    ldd::logic::worst {}
} -returnCodes error -result {no slack}

cleanupTests
