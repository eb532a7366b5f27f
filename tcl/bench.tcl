namespace eval ldd::bench {}

# deck around ldd_top: models (header lines), cells, harness, data, codes and
# the control lines that run it; a deck that drives the test pins itself
# takes benches/fixture.sp as its harness and leaves their codes out
proc ldd::bench::deck {root title header codes stimulus control {harness harness.sp}} {
    set lines [list "* $title"]
    lappend lines {*}$header
    lappend lines ".include [file join $root benches $harness]"
    foreach file $stimulus {
        lappend lines ".include $file"
    }
    set params {}
    foreach name {modcode dlycode peacode pe_off force_en force_val rep_en} {
        if {$harness eq "harness.sp" || [dict exists $codes $name]} {
            lappend params "$name=[dict get $codes $name]"
        }
    }
    lappend lines ".param [join $params]"
    lappend lines ".control" "set num_threads=1" "set wr_singlescale" "set norefvalue"
    lappend lines {*}$control
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

# transient over a pattern of bits, die current written to file
proc ldd::bench::pattern_run {bits file} {
    set stop [expr {$ldd::timing::start + ([llength $bits] + 2) * $ldd::timing::ui}]
    return [list "save IMONP" "tran 2p $stop 0 2p" "wrdata $file v(IMONP)"]
}

# bits of a pattern bench as {bits lead count}: prbs7 framed by its own
# ends, or the short pattern of the sweep
proc ldd::bench::pattern_bits {pattern} {
    switch -- $pattern {
        prbs7 {
            return [list [ldd::prbs::framed [ldd::prbs::prbs7] $ldd::timing::lead $ldd::timing::trail] \
                $ldd::timing::lead $ldd::timing::period]
        }
        short {
            return [list [ldd::prbs::short] 12 40]
        }
    }
    error "no pattern $pattern"
}

# a pattern at the given codes on transistors, in folder; returns its cpu
# time and the figures of its laser-die current
proc ldd::bench::run_pattern {root folder corner header codes pattern} {
    return [finish_pattern [start_pattern $root $folder $corner $header $codes $pattern]]
}

# the same run started in the background, for a bench that has other runs
# to make meanwhile; finish_pattern waits for it and measures it
proc ldd::bench::start_pattern {root folder corner header codes pattern} {
    lassign [pattern_bits $pattern] bits lead count
    file mkdir $folder
    spiceinit $folder
    set deck [file join $folder $pattern.sp]
    set handle [open $deck w]
    puts -nonewline $handle [deck $root "$pattern at $corner" $header $codes \
        [file join $root benches stimulus $pattern.sp] [pattern_run $bits die.txt]]
    close $handle
    file delete [file join $folder $pattern.status]
    set process [exec setsid bash -c "cd [list $folder] && { TIMEFORMAT='%U %S'; time ngspice -b [list $pattern.sp] > [list $pattern.log] 2>&1; } 2> [list $pattern.cpu]; echo \$? > [list $pattern.status]" &]
    return [list $folder $pattern $bits $lead $count $process]
}

# stops a run that start_pattern began, with everything it started
proc ldd::bench::stop_pattern {run} {
    catch {exec kill -TERM -- -[lindex $run 5]}
}

proc ldd::bench::finish_pattern {run} {
    lassign $run folder pattern bits lead count process
    set status_file [file join $folder $pattern.status]
    while {![file exists $status_file] || [file size $status_file] == 0} {
        after 1000
    }
    set handle [open $status_file r]
    set code [string trim [read $handle]]
    close $handle
    set handle [open [file join $folder $pattern.log] r]
    set text [read $handle]
    close $handle
    if {$code ne "0"} {
        error "ngspice failed on $pattern.sp in $folder\n[string range $text end-2000 end]"
    }
    check_log $pattern.sp $text
    if {![file exists [file join $folder die.txt]]} {
        error "ngspice wrote no die.txt for $pattern.sp in $folder"
    }
    set handle [open [file join $folder $pattern.cpu] r]
    lassign [read $handle] user system
    close $handle
    set figures [ldd::measure::pattern [ldd::measure::read_wave [file join $folder die.txt]] \
        $bits $ldd::timing::start $ldd::timing::ui $lead $count]
    return [list [expr {$user + $system}] $figures]
}

# kit's own settings for the combined models, one thread
proc ldd::bench::spiceinit {folder} {
    set handle [open [file join $folder .spiceinit] w]
    puts $handle "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa"
    close $handle
}

# an ngspice log that reports an error or a stopped analysis fails
proc ldd::bench::check_log {deck text} {
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*error|simulation interrupted|timestep too small|singular matrix} $line]} {
            error "ngspice reported a fault in $deck: $line"
        }
    }
}

# runs a deck in its folder; any error or a missing output fails
proc ldd::bench::run {folder deck outputs} {
    spiceinit $folder
    set log [file join $folder [file rootname [file tail $deck]].log]
    set cpu_file [file join $folder [file rootname [file tail $deck]].cpu]
    set command "cd [list $folder] && { TIMEFORMAT='%U %S'; time ngspice -b [list [file tail $deck]] > [list $log] 2>&1; } 2> [list $cpu_file]"
    set status [catch {exec bash -c $command} message]
    set handle [open $log r]
    set text [read $handle]
    close $handle
    if {$status} {
        error "ngspice failed on $deck: $message\n[string range $text end-2000 end]"
    }
    check_log $deck $text
    foreach output $outputs {
        if {![file exists [file join $folder $output]]} {
            error "ngspice wrote no $output for $deck"
        }
    }
    set handle [open $cpu_file r]
    lassign [read $handle] user system
    close $handle
    return [expr {$user + $system}]
}

# dly and pea codes of a process (tt, ss or ff) from the committed table;
# a part is trimmed once, so every corner of a process runs its row
proc ldd::bench::codes_for {table process} {
    set handle [open $table r]
    set text [read $handle]
    close $handle
    foreach line [split $text \n] {
        if {[string match #* $line] || [string trim $line] eq ""} continue
        set fields [split $line ,]
        if {[lindex $fields 0] eq "process"} continue
        if {[llength $fields] < 3} {error "$table: short line: $line"}
        lassign $fields name dly pea
        if {$name eq $process} {
            if {![string is integer -strict $dly] || ![string is integer -strict $pea]
                    || $dly < 0 || $dly > 7 || $pea < 0 || $pea > 7} {
                error "$table: bad codes for $process: $line"
            }
            return [list $dly $pea]
        }
    }
    error "$table: no codes for process $process"
}

# runs decks in their folder, jobs at a time, each ngspice on one thread;
# returns the decks whose run failed, or whose log reports a fault
proc ldd::bench::run_all {folder decks jobs} {
    spiceinit $folder
    set waiting $decks
    set running {}
    while {[llength $waiting] || [llength $running]} {
        while {[llength $running] < $jobs && [llength $waiting]} {
            set waiting [lassign $waiting deck]
            set base [file rootname [file tail $deck]]
            file delete [file join $folder $base.status]
            exec sh -c "cd [list $folder] && ngspice -b [list [file tail $deck]] > [list $base.log] 2>&1; echo \$? > [list $base.status]" &
            lappend running $base
        }
        after 1000
        set running [lmap base $running {
            expr {[file exists [file join $folder $base.status]] ? [continue] : $base}
        }]
    }
    set failures {}
    foreach deck $decks {
        set base [file rootname [file tail $deck]]
        set handle [open [file join $folder $base.status] r]
        set code [string trim [read $handle]]
        close $handle
        set handle [open [file join $folder $base.log] r]
        set text [read $handle]
        close $handle
        if {$code ne "0" || [catch {check_log $deck $text}]} {lappend failures $deck}
    }
    return $failures
}

# corner, run folder, model and netlist lines and process that signoff gives
# a command bench; a missing variable stops the bench
proc ldd::bench::signoff_run {bench} {
    foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_PROCESS} {
        if {![info exists ::env($name)] || $::env($name) eq ""} {
            puts stderr "$bench: $name is not set"
            exit 1
        }
    }
    return [list $::env(SIGNOFF_CORNER) $::env(SIGNOFF_DIR) \
        [list ".include $::env(SIGNOFF_HEADER)" ".include $::env(SIGNOFF_NETLIST)"] $::env(SIGNOFF_PROCESS)]
}
