# ring after one edge each way at code 31: the pulse off, the process's
# codes, its delay code one step either side, and full amplitude for the
# pulse pairs' stress (rows, the default); or the pulse off and every
# amplitude code at the process's delay code (amplitudes)
set root [pwd]
foreach file {measure.tcl bench.tcl ring.tcl} {
    source [file join $root tcl $file]
}

lassign [ldd::bench::signoff_run ring] corner folder header process
lassign [ldd::bench::codes_for [file join $root benches pe_codes.csv] $process] dly pea
set stimulus [list [file join $root benches stimulus edge.sp] [file join $root benches probes.sp]]

set mode [expr {[llength $argv] ? [lindex $argv 0] : "rows"}]
switch -- $mode {
    rows {
        set runs [list off [list 1 $dly $pea] codes [list 0 $dly $pea]]
        if {$dly > 0} {
            lappend runs earlier [list 0 [expr {$dly - 1}] $pea]
        }
        if {$dly < 7} {
            lappend runs later [list 0 [expr {$dly + 1}] $pea]
        }
        if {$pea != 7} {
            lappend runs full [list 0 $dly 7]
        }
    }
    amplitudes {
        set runs [list off [list 1 $dly $pea]]
        for {set code 0} {$code <= 7} {incr code} {
            lappend runs pea$code [list 0 $dly $code]
        }
    }
    default {
        puts stderr "ring: no mode $mode"
        exit 1
    }
}

set results [dict create]
set cpu 0
if {[catch {
    foreach {run setting} $runs {
        lassign $setting pe_off delay code
        set codes [dict create modcode 31 dlycode $delay peacode $code pe_off $pe_off force_en 0 force_val 0 rep_en 0]
        set deck [file join $folder ring_$run.sp]
        set handle [open $deck w]
        puts -nonewline $handle [ldd::bench::deck $root "ring at $corner, $run" $header $codes \
            $stimulus [ldd::ring::control ring_$run.txt]]
        close $handle
        set cpu [expr {$cpu + [ldd::bench::run $folder $deck ring_$run.txt]}]
        set figures [ldd::ring::figures [file join $folder ring_$run.txt]]
        dict set results $run $figures
        puts [format "%s: pe_off %d dly %d pea %d, overshoot rise %.2f fall %.2f %%, pad minimum %.3f V, D at %.1f ps, sag %.2f %%, pairs %.3f V" \
            $run $pe_off $delay $code [dict get $figures over_rise] [dict get $figures over_fall] \
            [dict get $figures pad_min] [dict get $figures d_start_ps] [dict get $figures sag] [dict get $figures stress]]
    }
} message]} {
    puts stderr "ring: $message"
    exit 1
}

if {$mode eq "amplitudes"} {
    puts "ring at $corner took [format %.0f $cpu] s of cpu"
    dict for {run figures} $results {
        puts [format "overshoot_%s_pct = %.4g" $run [dict get $figures overshoot]]
    }
    puts "dly_code = $dly"
    puts "pea_code = $pea"
    exit 0
}

# stress over every run; pad and sag at the corner's own settings
set off [dict get $results off]
set on [dict get $results codes]
set stress 0
dict for {run figures} $results {
    set stress [expr {max($stress, [dict get $figures stress])}]
}
set pad_min [expr {min([dict get $off pad_min], [dict get $on pad_min])}]

# the table's delay code against its neighbours
set best [dict get $on overshoot]
foreach run {earlier later} {
    if {[dict exists $results $run]} {
        set best [expr {min($best, [dict get $results $run overshoot])}]
    }
}
set sag [expr {max([dict get $off sag], [dict get $on sag])}]

puts "ring at $corner took [format %.0f $cpu] s of cpu"
puts [format "overshoot_pct = %.4g" [dict get $on overshoot]]
puts [format "overshoot_off_pct = %.4g" [dict get $off overshoot]]
puts [format "pulse_gain_pct = %.4g" [expr {[dict get $off overshoot] - [dict get $on overshoot]}]]
puts [format "pad_min_v = %.4g" $pad_min]
puts [format "pulse_thin_max_v = %.4g" $stress]
puts [format "sag_pct = %.4g" $sag]
puts [format "d_start_ps = %.4g" [dict get $on d_start_ps]]
foreach run {earlier later} {
    if {[dict exists $results $run]} {
        puts [format "overshoot_%s_pct = %.4g" $run [dict get $results $run overshoot]]
    }
}
puts [format "dly_excess_pct = %.4g" [expr {[dict get $on overshoot] - $best}]]
puts "dly_code = $dly"
puts "pea_code = $pea"
