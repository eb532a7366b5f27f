package require tcltest
set here [file dirname [file normalize [info script]]]
set scratch [file join [file dirname $here] build tests]
file mkdir $scratch
tcltest::configure -testdir $here -tmpdir $scratch -singleproc 1 {*}$argv

# the last hook call carries the totals of every file
proc tcltest::cleanupTestsHook {} {
    set ::counts [array get ::tcltest::numTests]
}

tcltest::runAllTests
array set totals $::counts
puts "$totals(Passed) passed, $totals(Failed) failed"
if {$totals(Failed) > 0 || $totals(Passed) == 0} {
    exit 1
}
