# pulse codes at one corner, run by make sweep through signoff sim and never
# by a row. Stage ring: one edge each way with the pulse off and at every
# delay and amplitude code, into build/sweep/CORNER.ring.csv. Stage prbs7:
# prbs7 at each candidate pair of build/sweep/PROCESS.candidates, into
# build/sweep/CORNER.prbs7.csv. tools/sweep_choose.tcl picks the process's
# codes from both.
set root [pwd]
foreach file {prbs.tcl measure.tcl timing.tcl bench.tcl ring.tcl} {
    source [file join $root tcl $file]
}

lassign [ldd::bench::signoff_run sweep] corner folder header process
set stage [lindex $argv 0]
set jobs 8
set results [file join $root build sweep]
file mkdir $results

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

proc write_csv {path header rows} {
    set handle [open $path w]
    puts $handle $header
    foreach row $rows {
        puts $handle [join [lmap value $row {number $value}] ,]
    }
    close $handle
}

switch -- $stage {
    ring {
        set edge [list [file join $root benches stimulus edge.sp] [file join $root benches probes.sp]]
        set pairs {{0 0}}
        for {set dly 0} {$dly <= 7} {incr dly} {
            for {set pea 1} {$pea <= 7} {incr pea} {
                lappend pairs [list $dly $pea]
            }
        }
        set decks {}
        foreach pair $pairs {
            lassign $pair dly pea
            lappend decks [write_deck ring_${dly}_$pea "ring at $corner, codes $dly $pea" \
                [codes $dly $pea [expr {$pea == 0}]] $edge [ldd::ring::control ring_${dly}_$pea.txt]]
        }
        run_or_exit $decks
        set rows {}
        if {[catch {
            foreach pair $pairs {
                lassign $pair dly pea
                set ring [ldd::ring::figures [file join $folder ring_${dly}_$pea.txt]]
                lappend rows [list $dly $pea [dict get $ring overshoot] [dict get $ring over_rise] \
                    [dict get $ring over_fall] [dict get $ring d_start_ps]]
            }
        } message]} {
            puts stderr "sweep: $message"
            exit 1
        }
        write_csv [file join $results $corner.ring.csv] "dly,pea,overshoot_pct,over_rise_pct,over_fall_pct,d_start_ps" $rows
        set best [lindex [lsort -real -index 2 [lrange $rows 1 end]] 0]
        puts [format "overshoot_off_pct = %.4g" [lindex $rows 0 2]]
        puts [format "overshoot_best_pct = %.4g" [lindex $best 2]]
        puts "best codes at $corner: DLY [lindex $best 0], PEA [lindex $best 1]"
    }
    prbs7 {
        set path [file join $results $process.candidates]
        if {![file readable $path]} {
            puts stderr "sweep: no candidates $path; the ring stage and tools/sweep_choose.tcl come first"
            exit 1
        }
        set handle [open $path r]
        set candidates [split [string trim [read $handle]] \n]
        close $handle
        set bits [ldd::prbs::framed [ldd::prbs::prbs7] $ldd::timing::lead $ldd::timing::trail]
        set decks {}
        foreach pair $candidates {
            lassign $pair dly pea
            lappend decks [write_deck prbs7_${dly}_$pea "prbs7 at $corner, codes $dly $pea" [codes $dly $pea 0] \
                [file join $root benches stimulus prbs7.sp] [ldd::bench::pattern_run $bits prbs7_${dly}_$pea.txt]]
        }
        run_or_exit $decks
        set rows {}
        foreach pair $candidates {
            lassign $pair dly pea
            if {[catch {
                set figures [ldd::measure::pattern [ldd::measure::read_wave [file join $folder prbs7_${dly}_$pea.txt]] \
                    $bits $ldd::timing::start $ldd::timing::ui $ldd::timing::lead $ldd::timing::period]
            } message]} {
                puts stderr "sweep: prbs7 with codes $dly $pea: $message"
                exit 1
            }
            lappend rows [list $dly $pea [dict get $figures dj_ps] [dict get $figures bit_errors] \
                [dict get $figures rise_ps] [dict get $figures fall_ps]]
        }
        write_csv [file join $results $corner.prbs7.csv] "dly,pea,dj_ps,bit_errors,rise_ps,fall_ps" $rows
        puts "candidates = [llength $rows]"
    }
    default {
        puts stderr "sweep: no stage '$stage'"
        exit 1
    }
}
