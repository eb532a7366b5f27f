# delay and amplitude codes for one corner: every pair scored on a short
# pattern, the best few confirmed with prbs7, the winner written to pe_codes.csv
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {prbs.tcl measure.tcl timing.tcl bench.tcl corners.tcl stimulus.tcl} {
    source [file join $root tcl $file]
}

set corner [lindex $argv 0]
set jobs 4
set confirmed 3
set pdk [file join $env(PDK_ROOT) sky130A]
set corners [ldd::corners::read [file join $root signoff ldd.limits.toml]]
if {![dict exists $corners $corner]} {
    puts stderr "sweep: no corner $corner"
    exit 1
}
set setting [dict get $corners $corner]
set header [ldd::bench::kit_header $pdk [dict get $setting process] [dict get $setting res] \
    [dict get $setting cap] [dict get $setting temp] [dict get $setting vdd] [dict get $setting vld]]
foreach netlist [lsort [glob [file join $root build xschem *.spice]]] {
    lappend header ".include $netlist"
}
set folder [file join $root build sweep $corner]
file delete -force $folder
file mkdir $folder

# short pattern: the end of prbs7 with its longest runs, then its first 40 bits
set prbs [ldd::prbs::prbs7]
set short [concat [lrange $prbs end-11 end] [lrange $prbs 0 43]]
set short_lead 12
set short_count 40
set handle [open [file join $folder short.sp] w]
puts -nonewline $handle [ldd::stimulus::data_sources $short $ldd::timing::start $ldd::timing::ui $ldd::timing::edge]
close $handle

# one ngspice run per delay code, stepping the amplitude code inside it
proc start_job {dly} {
    global root folder header short
    set control [list "save IMONP"]
    set stop [expr {$ldd::timing::start + ([llength $short] + 2) * $ldd::timing::ui}]
    for {set pea 0} {$pea <= 8} {incr pea} {
        # pea 8 stands for the pulse turned off
        set off [expr {$pea == 8}]
        lappend control "alterparam peacode=[expr {$off ? 0 : $pea}]" "alterparam pe_off=$off" "reset" \
            "tran 0.5p $stop 0 2p" "wrdata die_${dly}_$pea.txt v(IMONP)" "destroy all"
    }
    set codes [dict create modcode 31 dlycode $dly peacode 0 pe_off 0 force_en 0 force_val 0 rep_en 0]
    set deck [file join $folder short_$dly.sp]
    set handle [open $deck w]
    puts -nonewline $handle [ldd::bench::deck $root "short pattern, delay code $dly" $header $codes \
        [file join $folder short.sp] $control]
    close $handle
    return $deck
}

set decks {}
for {set dly 0} {$dly <= 7} {incr dly} {lappend decks [start_job $dly]}

# a fixed number of parallel runs, each one thread
proc run_all {decks jobs} {
    global folder
    set checked $decks
    set running {}
    set failures {}
    while {[llength $decks] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $decks]} {
            set decks [lassign $decks deck]
            set script "cd [list $folder] && ngspice -b [list [file tail $deck]] > [list [file rootname $deck].log] 2>&1; echo \$? > [list [file rootname $deck].status]"
            exec sh -c $script &
            lappend running $deck
        }
        after 2000
        set still {}
        foreach deck $running {
            if {[file exists [file rootname $deck].status]} continue
            lappend still $deck
        }
        set running $still
    }
    foreach deck [glob [file join $folder *.status]] {
        set handle [open $deck r]
        set code [string trim [read $handle]]
        close $handle
        if {$code ne "0"} {lappend failures $deck}
    }
    foreach deck $checked {
        set handle [open [file rootname $deck].log r]
        set text [read $handle]
        close $handle
        if {[catch {ldd::bench::check_log $deck $text} message]} {lappend failures $message}
    }
    return $failures
}

ldd::bench::spiceinit $folder
set failures [run_all $decks $jobs]
if {[llength $failures]} {
    puts stderr "sweep: ngspice failed: $failures"
    exit 1
}

# score: jitter of the short pattern, errors excluded
set scores {}
for {set dly 0} {$dly <= 7} {incr dly} {
    for {set pea 0} {$pea <= 8} {incr pea} {
        set file [file join $folder die_${dly}_$pea.txt]
        if {[catch {
            set figures [ldd::measure::pattern [ldd::measure::read_wave $file] $short \
                $ldd::timing::start $ldd::timing::ui $short_lead $short_count]
        } message]} {
            puts stderr "sweep: dly $dly pea $pea: $message"
            exit 1
        }
        lappend scores [list $dly $pea [dict get $figures dj_ps] [dict get $figures bit_errors] \
            [dict get $figures rise_ps] [dict get $figures fall_ps]]
    }
}
set candidates [lsort -real -index 2 [lsearch -all -inline -not -regexp $scores {^\d+ 8 }]]
set candidates [lsearch -all -inline -regexp $candidates {^\S+ \S+ \S+ 0 }]
if {![llength $candidates]} {
    puts stderr "sweep: every pair makes bit errors"
    exit 1
}

# confirm the best few with the whole prbs7 period
set bits [ldd::prbs::framed $prbs $ldd::timing::lead $ldd::timing::trail]
set decks {}
foreach candidate [lrange $candidates 0 [expr {$confirmed - 1}]] {
    lassign $candidate dly pea
    set codes [dict create modcode 31 dlycode $dly peacode $pea pe_off 0 force_en 0 force_val 0 rep_en 0]
    set deck [file join $folder prbs7_${dly}_$pea.sp]
    set handle [open $deck w]
    puts -nonewline $handle [ldd::bench::deck $root "prbs7, codes $dly $pea" $header $codes \
        [file join $root benches stimulus prbs7.sp] [ldd::bench::pattern_run $bits prbs7_${dly}_$pea.txt]]
    close $handle
    lappend decks $deck
}
foreach status [glob -nocomplain [file join $folder *.status]] {file delete $status}
set failures [run_all $decks $jobs]
if {[llength $failures]} {
    puts stderr "sweep: ngspice failed: $failures"
    exit 1
}
set confirmations {}
foreach candidate [lrange $candidates 0 [expr {$confirmed - 1}]] {
    lassign $candidate dly pea
    set figures [ldd::measure::pattern [ldd::measure::read_wave [file join $folder prbs7_${dly}_$pea.txt]] \
        $bits $ldd::timing::start $ldd::timing::ui $ldd::timing::lead $ldd::timing::period]
    lappend confirmations [list $dly $pea [dict get $figures dj_ps] [dict get $figures bit_errors] \
        [dict get $figures rise_ps] [dict get $figures fall_ps]]
}
set passing [lsearch -all -inline -regexp $confirmations {^\S+ \S+ \S+ 0 }]
if {![llength $passing]} {
    puts stderr "sweep: no confirmed pair is free of bit errors"
    exit 1
}
lassign [lindex [lsort -real -index 2 $passing] 0] best_dly best_pea best_dj

# record of the sweep
set record [file join $root doc sweeps $corner.csv]
file mkdir [file dirname $record]
set handle [open $record w]
puts $handle "# sweep at $corner by benches/sweep.tcl: short pattern (12 + 40 bits) for every pair, prbs7 for the best $confirmed; pea 8 is the pulse turned off"
puts $handle "run,dly,pea,dj_ps,bit_errors,rise_ps,fall_ps"
foreach row $scores {puts $handle "short,[join [lmap value $row {expr {$value eq "" ? "" : [format %.4g $value]}}] ,]"}
foreach row $confirmations {puts $handle "prbs7,[join [lmap value $row {expr {$value eq "" ? "" : [format %.4g $value]}}] ,]"}
close $handle

# the corner's row in the code table
set table [file join $root benches pe_codes.csv]
set handle [open $table r]
set lines [split [string trimright [read $handle] \n] \n]
close $handle
set written {}
foreach line $lines {
    if {[string match "$corner,*" $line]} {
        set line "$corner,$best_dly,$best_pea,swept; prbs7 dj [format %.1f $best_dj] ps"
    }
    lappend written $line
}
set handle [open $table w]
puts $handle [join $written \n]
close $handle
puts "sweep at $corner: dly $best_dly, pea $best_pea, prbs7 dj [format %.1f $best_dj] ps"
