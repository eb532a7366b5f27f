# pulse codes of one corner, run by make sweep through signoff sim: every
# delay and amplitude code scored by its overshoot after one edge each way,
# the lowest checked on the short pattern and confirmed with prbs7; writes
# the corner's row of benches/pe_codes.csv and its record in doc/sweeps
set root [pwd]
foreach file {prbs.tcl measure.tcl timing.tcl bench.tcl ring.tcl} {
    source [file join $root tcl $file]
}

lassign [ldd::bench::signoff_run sweep] corner folder header
set jobs 8
set checked 12
set confirmed 3
set dj_limit 30.0
set edge_limit 90.0

proc write_deck {name title codes stimulus control} {
    global root folder header
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts -nonewline $handle [ldd::bench::deck $root $title $header $codes $stimulus $control]
    close $handle
    return $deck
}

proc codes {dly pea pe_off} {
    return [dict create modcode 31 dlycode $dly peacode $pea pe_off $pe_off force_en 0 force_val 0 rep_en 0]
}

proc run_or_exit {decks} {
    global folder jobs
    set failures [ldd::bench::run_all $folder $decks $jobs]
    if {[llength $failures]} {
        puts stderr "sweep: ngspice failed on [join [lmap deck $failures {file tail $deck}]]"
        exit 1
    }
}

proc number {value} {
    expr {$value eq "" ? "" : [format %.4g $value]}
}

# one edge each way: the pulse off once, then every code
set edge [list [file join $root benches stimulus edge.sp] [file join $root benches probes.sp]]
set decks [list [write_deck ring_off "ring at $corner, pulse off" [codes 0 0 1] $edge [ldd::ring::control ring_off.txt]]]
for {set dly 0} {$dly <= 7} {incr dly} {
    for {set pea 1} {$pea <= 7} {incr pea} {
        lappend decks [write_deck ring_${dly}_$pea "ring at $corner, codes $dly $pea" [codes $dly $pea 0] \
            $edge [ldd::ring::control ring_${dly}_$pea.txt]]
    }
}
run_or_exit $decks
if {[catch {
    set off [ldd::ring::figures [file join $folder ring_off.txt]]
    set scores {}
    for {set dly 0} {$dly <= 7} {incr dly} {
        for {set pea 1} {$pea <= 7} {incr pea} {
            set ring [ldd::ring::figures [file join $folder ring_${dly}_$pea.txt]]
            lappend scores [list $dly $pea [dict get $ring overshoot] [dict get $ring d_start_ps]]
        }
    }
} message]} {
    puts stderr "sweep: $message"
    exit 1
}
set scores [lsort -real -index 2 $scores]

# the lowest overshoots on the short pattern
proc pattern_figures {pattern candidates lead count} {
    global folder corner
    set bits [expr {$pattern eq "prbs7"
        ? [ldd::prbs::framed [ldd::prbs::prbs7] $ldd::timing::lead $ldd::timing::trail] : [ldd::prbs::short]}]
    set decks {}
    foreach candidate $candidates {
        lassign $candidate dly pea
        lappend decks [write_deck ${pattern}_${dly}_$pea "$pattern at $corner, codes $dly $pea" [codes $dly $pea 0] \
            [file join $::root benches stimulus $pattern.sp] [ldd::bench::pattern_run $bits ${pattern}_${dly}_$pea.txt]]
    }
    run_or_exit $decks
    set results {}
    foreach candidate $candidates {
        lassign $candidate dly pea
        if {[catch {
            set figures [ldd::measure::pattern [ldd::measure::read_wave [file join $folder ${pattern}_${dly}_$pea.txt]] \
                $bits $ldd::timing::start $ldd::timing::ui $lead $count]
        } message]} {
            puts stderr "sweep: $pattern with codes $dly $pea: $message"
            exit 1
        }
        lappend results [concat [lrange $candidate 0 3] [dict get $figures dj_ps] [dict get $figures bit_errors] \
            [dict get $figures rise_ps] [dict get $figures fall_ps]]
    }
    return $results
}

# free of errors, jitter under the stretch row, edges inside the locked rows
proc passing {results} {
    global dj_limit edge_limit
    lmap result $results {
        lassign $result dly pea overshoot start dj errors rise fall
        expr {$errors == 0 && $dj ne "" && $dj <= $dj_limit && $rise ne "" && $rise <= $edge_limit
            && $fall ne "" && $fall <= $edge_limit ? $result : [continue]}
    }
}

set short [pattern_figures short [lrange $scores 0 [expr {$checked - 1}]] 12 40]
set prbs7 [pattern_figures prbs7 [lrange [passing $short] 0 [expr {$confirmed - 1}]] \
    $ldd::timing::lead $ldd::timing::period]
set chosen [lindex [lsort -real -index 2 [passing $prbs7]] 0]

# record, kept whether or not a pair was chosen
set commit [string trim [exec git -C $root rev-parse --short HEAD]]
# the sweep's own table and records do not count as changes to the circuit
if {[string trim [exec git -C $root status --porcelain --untracked-files=no -- . \
        :!benches/pe_codes.csv :!doc/sweeps]] ne ""} {
    append commit " with uncommitted changes"
}
set record [file join $root doc sweeps $corner.csv]
file mkdir [file dirname $record]
set handle [open $record w]
puts $handle "# sweep at $corner on commit $commit, written by make sweep (benches/sweep.tcl): one edge each way for every code,"
puts $handle "# the $checked lowest overshoots on the short pattern, the best $confirmed of those with no bit error, jitter under $dj_limit ps"
puts $handle "# and edges under $edge_limit ps confirmed with prbs7; the pulse off is pea 0"
puts $handle "run,dly,pea,overshoot_pct,d_start_ps,dj_ps,bit_errors,rise_ps,fall_ps"
puts $handle "ring,,0,[number [dict get $off overshoot]],,,,,"
foreach row [lsort -integer -index 0 [lsort -integer -index 1 $scores]] {
    puts $handle "ring,[join [lmap value $row {number $value}] ,],,,,"
}
foreach row $short {puts $handle "short,[join [lmap value $row {number $value}] ,]"}
foreach row $prbs7 {puts $handle "prbs7,[join [lmap value $row {number $value}] ,]"}
close $handle

if {$chosen eq ""} {
    puts stderr "sweep: no pair of codes at $corner keeps prbs7 free of errors, its jitter under $dj_limit ps and its edges under $edge_limit ps"
    exit 1
}
lassign $chosen dly pea overshoot lead dj

# the corner's row of the code table
set table [file join $root benches pe_codes.csv]
set handle [open $table r]
set lines [split [string trimright [read $handle] \n] \n]
close $handle
set source [format "swept on %s; overshoot %.1f%% (pulse off %.1f%%), prbs7 dj %.1f ps" \
    $commit $overshoot [dict get $off overshoot] $dj]
set found 0
set lines [lmap line $lines {
    if {[string match "$corner,*" $line]} {
        set found 1
        set line "$corner,$dly,$pea,$source"
    }
    set line
}]
if {!$found} {lappend lines "$corner,$dly,$pea,$source"}
set handle [open $table w]
puts $handle [join $lines \n]
close $handle

puts "dly_code = $dly"
puts "pea_code = $pea"
puts [format "overshoot_pct = %.4g" $overshoot]
puts [format "overshoot_off_pct = %.4g" [dict get $off overshoot]]
puts [format "dj_ps = %.4g" $dj]
