# eyes of the real-number model from the model bench's run folders, one
# folder per corner: prbs7 at tt, and prbs15 at the corner whose eye is lowest
# usage: tclsh tools/model_eyes.tcl FOLDER RUN
set root [file dirname [file dirname [file normalize [info script]]]]
lassign $argv folder run
if {$run eq ""} {
    puts stderr "usage: tclsh tools/model_eyes.tcl FOLDER RUN"
    exit 1
}

# eye of each corner from its record
set worst ""
foreach corner_folder [lsort [glob -nocomplain -type d [file join $folder *]]] {
    set corner [file tail $corner_folder]
    set log [file join $corner_folder command.log]
    if {![file readable $log]} {
        puts stderr "no record of the model bench at $corner ($log)"
        exit 1
    }
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {![regexp -line {^eye15_pct = (\S+)$} $text -> eye]} {
        puts stderr "$log: no eye15_pct"
        exit 1
    }
    puts "$corner: prbs15 eye $eye %"
    if {$worst eq "" || $eye < [lindex $worst 1]} {
        set worst [list $corner $eye]
    }
}
if {$worst eq ""} {
    puts stderr "no corner folders in $folder"
    exit 1
}

# prbs7 at tt, drawn as the transistors' eye is
set wave [file join $folder tt model die.txt]
exec tclsh [file join $root tools eye.tcl] $wave [file join $folder model_eye_prbs7_tt.png] \
    "model, prbs7 at tt ($run)" >@ stdout

# prbs15 as a density of the die current over two bits
lassign $worst corner eye
set density [file join $folder $corner model eye15.txt]
if {![file readable $density]} {
    puts stderr "no prbs15 density at $corner ($density)"
    exit 1
}
set png [file join $folder model_eye_prbs15_$corner.png]
set script [file rootname $png].gp
set handle [open $script w]
puts $handle "set terminal pngcairo size 640,420 font ',10' noenhanced"
puts $handle "set output '$png'"
puts $handle "set title 'model, prbs15 at $corner: eye [format %.1f $eye] % of modulation ($run)'"
puts $handle "set xlabel 'time over two bits (ps)'"
puts $handle "set ylabel 'die current (mA)'"
puts $handle "set xrange \[0:800\]"
puts $handle "set yrange \[10:70\]"
puts $handle "set cbrange \[0:*\]"
puts $handle "set logscale cb"
puts $handle "unset colorbox"
puts $handle "set palette defined (0 'white', 1 '#9fb7e0', 2 '#1f4e9a')"
puts $handle "plot '$density' using 1:2:(\$3 > 0 ? \$3 : 1/0) with image notitle"
close $handle
exec gnuplot $script
puts "eye written to $png"
