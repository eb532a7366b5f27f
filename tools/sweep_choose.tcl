# pulse codes of one process from the sweep's runs at every corner and
# crossing of that process (build/sweep, written by benches/sweep.tcl)
#   candidates PROCESS COUNT CORNER...  the pairs that prbs7 is to confirm
#   choose PROCESS CORNER...            the process's row of benches/pe_codes.csv
#                                       and its record doc/sweeps/PROCESS.csv
# A pair is eligible where, at every corner, its delay code is strictly
# inside the range, its amplitude code is on, and its overshoot lies within
# 0.5 point of the lowest of DLY - 1, DLY and DLY + 1 at the same amplitude.
# Eligible pairs rank by their worst overshoot over the corners; prbs7 must
# then show no bit error, jitter at most 30 ps and edges at most 90 ps at
# every corner.
set root [file dirname [file dirname [file normalize [info script]]]]
set results [file join $root build sweep]
set table [file join $root benches pe_codes.csv]
set records [file join $root doc sweeps]
set dj_limit 30.0
set edge_limit 90.0
set neighbour_limit 0.5

proc fail {message} {
    puts stderr "sweep_choose: $message"
    exit 1
}

proc read_csv {path} {
    if {![file readable $path]} {fail "no file $path"}
    set handle [open $path r]
    set lines [split [string trim [read $handle]] \n]
    close $handle
    set names [split [lindex $lines 0] ,]
    set rows {}
    foreach line [lrange $lines 1 end] {
        set fields [split $line ,]
        if {[llength $fields] != [llength $names]} {fail "$path: a line of [llength $fields] fields: $line"}
        set row [dict create]
        foreach name $names field $fields {dict set row $name $field}
        lappend rows $row
    }
    return $rows
}

# overshoot(corner,dly,pea) from each corner's ring stage
proc read_rings {corners} {
    global results
    set overshoot [dict create]
    foreach corner $corners {
        foreach row [read_csv [file join $results $corner.ring.csv]] {
            set value [dict get $row overshoot_pct]
            if {![string is double -strict $value]} {fail "$corner: overshoot '$value'"}
            dict set overshoot $corner [dict get $row dly] [dict get $row pea] $value
        }
        for {set dly 0} {$dly <= 7} {incr dly} {
            for {set pea 1} {$pea <= 7} {incr pea} {
                if {![dict exists $overshoot $corner $dly $pea]} {fail "$corner: no ring at codes $dly $pea"}
            }
        }
    }
    return $overshoot
}

# eligible pairs as {dly pea worst}, lowest worst overshoot first
proc rank {overshoot corners} {
    global neighbour_limit
    set ranked {}
    for {set dly 1} {$dly <= 6} {incr dly} {
        for {set pea 1} {$pea <= 7} {incr pea} {
            set worst 0.0
            set eligible 1
            foreach corner $corners {
                set here [dict get $overshoot $corner $dly $pea]
                set best [expr {min($here, [dict get $overshoot $corner [expr {$dly - 1}] $pea],
                    [dict get $overshoot $corner [expr {$dly + 1}] $pea])}]
                if {$here - $best > $neighbour_limit} {set eligible 0}
                set worst [expr {max($worst, $here)}]
            }
            if {$eligible} {lappend ranked [list $dly $pea $worst]}
        }
    }
    return [lsort -real -index 2 $ranked]
}

# the folders and table may be named before the action, for the tests
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -results {set results $value}
        -table {set table $value}
        -records {set records $value}
        default {fail "no option $option"}
    }
}
lassign $argv action process
switch -- $action {
    candidates {
        set count [lindex $argv 2]
        set corners [lrange $argv 3 end]
        if {![string is integer -strict $count] || $count < 1 || ![llength $corners]} {
            fail "usage: candidates PROCESS COUNT CORNER..."
        }
        set ranked [rank [read_rings $corners] $corners]
        if {![llength $ranked]} {fail "no pair of codes is eligible at every corner of $process"}
        set handle [open [file join $results $process.candidates] w]
        foreach pair [lrange $ranked 0 [expr {$count - 1}]] {
            puts $handle [lrange $pair 0 1]
            puts [format "candidate DLY %d PEA %d: worst overshoot %.2f%%" {*}$pair]
        }
        close $handle
    }
    choose {
        set corners [lrange $argv 2 end]
        if {![llength $corners]} {fail "usage: choose PROCESS CORNER..."}
        set overshoot [read_rings $corners]
        set ranked [rank $overshoot $corners]
        set confirmed [dict create]
        foreach corner $corners {
            foreach row [read_csv [file join $results $corner.prbs7.csv]] {
                dict set confirmed [dict get $row dly] [dict get $row pea] $corner $row
            }
        }

        # the lowest worst overshoot among the pairs that prbs7 passes everywhere
        set chosen ""
        foreach pair $ranked {
            lassign $pair dly pea worst
            if {![dict exists $confirmed $dly $pea]} continue
            set passes 1
            foreach corner $corners {
                if {![dict exists $confirmed $dly $pea $corner]} {fail "no prbs7 at $corner for codes $dly $pea"}
                set row [dict get $confirmed $dly $pea $corner]
                foreach name {dj_ps rise_ps fall_ps} limit [list $dj_limit $edge_limit $edge_limit] {
                    set value [dict get $row $name]
                    if {![string is double -strict $value] || $value > $limit} {set passes 0}
                }
                if {[dict get $row bit_errors] ne "0"} {set passes 0}
            }
            if {$passes} {
                set chosen $pair
                break
            }
        }

        # record, kept whether or not a pair was chosen
        set commit [string trim [exec git -C $root rev-parse --short HEAD]]
        set record [file join $records $process.csv]
        file mkdir [file dirname $record]
        set handle [open $record w]
        puts $handle "# sweep of process $process on commit $commit at [join $corners {, }], written by make sweep (benches/sweep.tcl, tools/sweep_choose.tcl)"
        puts $handle "# ring: overshoot after one edge each way, pea 0 the pulse off; prbs7: the candidates; chosen, earlier and later: the chosen pair and its delay code one step either side"
        puts $handle "run,dly,pea,corner,overshoot_pct,dj_ps,bit_errors,rise_ps,fall_ps"
        foreach corner $corners {
            foreach row [read_csv [file join $results $corner.ring.csv]] {
                puts $handle "ring,[dict get $row dly],[dict get $row pea],$corner,[dict get $row overshoot_pct],,,,"
            }
        }
        dict for {dly by_pea} $confirmed {
            dict for {pea by_corner} $by_pea {
                dict for {corner row} $by_corner {
                    puts $handle "prbs7,$dly,$pea,$corner,[dict get $overshoot $corner $dly $pea],[join [lmap name {dj_ps bit_errors rise_ps fall_ps} {dict get $row $name}] ,]"
                }
            }
        }
        if {$chosen ne ""} {
            lassign $chosen dly pea worst
            foreach corner $corners {
                set row [dict get $confirmed $dly $pea $corner]
                puts $handle "chosen,$dly,$pea,$corner,[dict get $overshoot $corner $dly $pea],[join [lmap name {dj_ps bit_errors rise_ps fall_ps} {dict get $row $name}] ,]"
                foreach run {earlier later} step {-1 1} {
                    set other [expr {$dly + $step}]
                    puts $handle "$run,$other,$pea,$corner,[dict get $overshoot $corner $other $pea],,,,"
                }
            }
        }
        close $handle
        if {$chosen eq ""} {fail "no candidate of $process passes prbs7 at every corner; see $record"}

        # the process's row of the code table
        set worst_off 0.0
        set worst_dj 0.0
        set worst_fall 0.0
        foreach corner $corners {
            set worst_off [expr {max($worst_off, [dict get $overshoot $corner 0 0])}]
            set row [dict get $confirmed $dly $pea $corner]
            set worst_dj [expr {max($worst_dj, [dict get $row dj_ps])}]
            set worst_fall [expr {max($worst_fall, [dict get $row fall_ps])}]
        }
        set source [format "swept on %s at %s; worst overshoot %.1f%% (pulse off %.1f%%), prbs7 dj %.1f ps, fall %.1f ps" \
            $commit [join $corners " "] $worst $worst_off $worst_dj $worst_fall]
        set handle [open $table r]
        set lines [split [string trimright [read $handle] \n] \n]
        close $handle
        set found 0
        set lines [lmap line $lines {
            if {[string match "$process,*" $line]} {
                set found 1
                set line "$process,$dly,$pea,$source"
            }
            set line
        }]
        if {!$found} {fail "$table has no row for process $process"}
        set handle [open $table w]
        puts $handle [join $lines \n]
        close $handle
        puts "process $process: DLY $dly, PEA $pea; $source"
    }
    default {
        fail "usage: candidates PROCESS COUNT CORNER... | choose PROCESS CORNER..."
    }
}
