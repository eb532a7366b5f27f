# laser-die current, data and ATEST current of the cosim bench against time,
# the register's commands marked, drawn by gnuplot
# usage: tclsh tools/test_pins.tcl RUN_FOLDER PNG COMMAND
set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tcl measure.tcl]
lassign $argv folder png command
if {$command eq ""} {
    puts stderr "usage: tclsh tools/test_pins.tcl RUN_FOLDER PNG COMMAND"
    exit 1
}

# title: the commit the picture was made on and the command that made it
set commit [exec git -C $root rev-parse --short HEAD]
if {[exec git -C $root status --porcelain --untracked-files=no] ne ""} {
    append commit " with uncommitted changes"
}

# register commands as written by the bench, and its modulation figure
set handle [open [file join $folder commands.txt] r]
set commands {}
foreach line [split [string trim [read $handle]] \n] {
    set label [lrange $line 1 end]
    if {![string is double -strict [lindex $line 0]] || $label eq ""} {
        error "[file join $folder commands.txt]: not a time and a label: $line"
    }
    lappend commands [expr {[lindex $line 0] * 1e9}] $label
}
close $handle
if {[llength $commands] != 10 || [lindex $commands end] ne "REP_EN"} {
    error "[file join $folder commands.txt]: expected reset and four commands, REP_EN last"
}
set handle [open [file join $folder command.log] r]
set log [read $handle]
close $handle
if {![regexp -line {^imod_ma = (\S+)$} $log - imod] || ![string is double -strict $imod]} {
    error "[file join $folder command.log]: no imod_ma"
}

lassign [ldd::measure::read_columns [file join $folder cosim.txt] 9] imon atest supply - - - - data_p data_n
set data [file join $folder test_pins.dat]
set handle [open $data w]
foreach time [lindex $imon 0] die [lindex $imon 1] pin [lindex $atest 1] rail [lindex $supply 1] \
        positive [lindex $data_p 1] negative [lindex $data_n 1] {
    puts $handle [format "%.7g %.6g %.6g %.4g" [expr {$time * 1e9}] $die [expr {1000.0 * ($rail - $pin)}] \
        [expr {$positive - $negative}]]
}
close $handle

# left: the sequence up to 40 ns after REP_EN; right: the replica settling
set replica [lindex $commands end-1]
set stop [expr {[lindex $imon 0 end] * 1e9}]
set target [expr {10.0 * $imod}]
set markers {}
foreach {time label} $commands {
    lappend markers "set arrow from $time, graph 0 to $time, graph 1 nohead dashtype 2 lc rgb '#a04000'"
}

set script [file join $folder test_pins.gp]
set handle [open $script w]
puts $handle "set terminal pngcairo size 960,640 font ',9' noenhanced"
puts $handle "set output '$png'"
puts $handle "set multiplot title 'ldd test pins through ldd_treg in d_cosim at tt, MOD 31: commit $commit, $command'"
puts $handle "set grid"
puts $handle "set lmargin 10"
puts $handle [join $markers \n]
puts $handle "set xrange \[0:[expr {$replica + 40}]\]"
puts $handle "set format x ''"

puts $handle "set size 0.7, 0.42"
puts $handle "set origin 0, 0.52"
foreach {time label} $commands {
    puts $handle "set label '$label' at $time, graph 1.05 center tc rgb '#a04000'"
}
puts $handle "set ylabel 'die current (mA)'"
puts $handle "plot '$data' using 1:2 with lines lc rgb '#1f4e9a' notitle"
puts $handle "unset label"

puts $handle "set size 0.7, 0.18"
puts $handle "set origin 0, 0.34"
puts $handle "set ylabel 'data (V)'"
puts $handle "set yrange \[-0.6:0.6\]"
puts $handle "set ytics 0.4"
puts $handle "plot '$data' using 1:4 with lines lc rgb '#606060' notitle"
puts $handle "set autoscale y"
puts $handle "set ytics autofreq"

puts $handle "set size 0.7, 0.36"
puts $handle "set origin 0, 0"
puts $handle "set format x '%g'"
puts $handle "set xlabel 'time (ns)'"
puts $handle "set ylabel 'ATEST current (uA)'"
puts $handle "set yrange \[-20:340\]"
puts $handle "plot '$data' using 1:3 with lines lc rgb '#2a7f2a' notitle"

puts $handle "unset arrow"
puts $handle "set size 0.3, 0.94"
puts $handle "set origin 0.7, 0"
puts $handle "set lmargin 8"
puts $handle "set xrange \[[expr {$replica / 1000}]:[expr {$stop / 1000}]\]"
puts $handle "set xtics 0.5"
puts $handle "set xlabel 'time (us)'"
puts $handle "set ylabel ''"
puts $handle "set title 'ATEST current after REP_EN (uA)'"
puts $handle "set yrange \[[expr {$target - 20}]:[expr {$target + 5}]\]"
puts $handle "set label 'modulation / 100' at graph 0.5, first [expr {$target + 1.5}] center tc rgb '#606060'"
puts $handle "plot '$data' using (\$1 / 1000):3 with lines lc rgb '#2a7f2a' notitle, $target with lines dashtype 2 lc rgb '#606060' notitle"
puts $handle "unset multiplot"
close $handle
exec gnuplot $script
puts "test pins written to $png"
