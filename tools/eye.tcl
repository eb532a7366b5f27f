# eye of the laser-die current over the judged prbs7 period, drawn by gnuplot
# usage: tclsh tools/eye.tcl WAVE PNG [TITLE]
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {prbs.tcl measure.tcl timing.tcl eye.tcl} {
    source [file join $root tcl $file]
}
lassign $argv wave_file png title
if {$png eq ""} {
    puts stderr "usage: tclsh tools/eye.tcl WAVE PNG \[TITLE\]"
    exit 1
}
if {$title eq ""} {set title "laser-die current, prbs7"}

set ui $ldd::timing::ui
set wave [ldd::measure::read_wave $wave_file]
set figures [ldd::eye::prbs7 $wave]
set data [file rootname $png].dat
ldd::eye::traces $wave $figures $data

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
