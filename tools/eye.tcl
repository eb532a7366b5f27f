# eye of the laser-die current over the judged prbs7 period, drawn by gnuplot
# usage: tclsh tools/eye.tcl WAVE PNG [TITLE]
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {prbs.tcl measure.tcl timing.tcl} {
    source [file join $root tcl $file]
}
lassign $argv wave_file png title
if {$png eq ""} {
    puts stderr "usage: tclsh tools/eye.tcl WAVE PNG \[TITLE\]"
    exit 1
}
if {$title eq ""} {set title "laser-die current, prbs7"}

set bits [ldd::prbs::framed [ldd::prbs::prbs7] $ldd::timing::lead $ldd::timing::trail]
set ui $ldd::timing::ui
set wave [ldd::measure::read_wave $wave_file]
set figures [ldd::measure::pattern $wave $bits $ldd::timing::start $ui $ldd::timing::lead $ldd::timing::period]

# one trace a bit, from a quarter bit before its crossing to a quarter after the next
set first [expr {$ldd::timing::start + $ldd::timing::lead * $ui + [dict get $figures latency_ps] * 1e-12}]
set data [file rootname $png].dat
set handle [open $data w]
lassign $wave times values
set cursor 0
for {set bit 0} {$bit < $ldd::timing::period} {incr bit} {
    set from [expr {$first + ($bit - 0.25) * $ui}]
    set to [expr {$from + 1.5 * $ui}]
    while {[lindex $times $cursor] < $from} {incr cursor}
    for {set index $cursor} {$index < [llength $times] && [lindex $times $index] <= $to} {incr index} {
        puts $handle "[expr {([lindex $times $index] - $from) * 1e12 - 0.25 * $ui * 1e12}] [lindex $values $index]"
    }
    puts $handle ""
}
close $handle

set script [file rootname $png].gp
set handle [open $script w]
puts $handle "set terminal pngcairo size 640,420 font ',10' noenhanced"
puts $handle "set output '$png'"
puts $handle "set title '$title: dj [format %.1f [dict get $figures dj_ps]] ps, rise [format %.0f [dict get $figures rise_ps]] ps, fall [format %.0f [dict get $figures fall_ps]] ps'"
puts $handle "set xlabel 'time in the bit (ps)'"
puts $handle "set ylabel 'die current (mA)'"
puts $handle "set xrange \[[expr {-0.25 * $ui * 1e12}]:[expr {1.25 * $ui * 1e12}]\]"
puts $handle "set grid"
puts $handle "plot '$data' using 1:2 with lines lc rgb '#1f4e9a' notitle"
close $handle
exec gnuplot $script
puts "eye written to $png"
