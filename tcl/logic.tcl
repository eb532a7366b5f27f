namespace eval ldd::logic {}

proc ldd::logic::read_file {path} {
    if {![file readable $path]} {
        error "cannot read $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# value of the one line "name = N" of a simulation's output
proc ldd::logic::figure {text name} {
    set values [regexp -all -inline -line "^$name = (\\S*)\\s*\$" $text]
    if {[llength $values] == 0} {
        error "no line $name = N"
    }
    if {[llength $values] > 2} {
        error "more than one line $name = N"
    }
    set value [lindex $values 1]
    if {![string is digit -strict $value]} {
        error "$name is not a count: $value"
    }
    return [scan $value %d]
}

# compiles sources around a top module with Icarus and runs it; the output
# is kept as TOP.log in the folder
proc ldd::logic::icarus {folder top sources} {
    set image [file join $folder $top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -o $image -s $top {*}$sources 2>@1} message]} {
        error "iverilog failed on $top: $message"
    }
    set status [catch {exec vvp -n $image 2>@1} text]
    set handle [open [file join $folder $top.log] w]
    puts -nonewline $handle $text
    close $handle
    if {$status} {
        error "vvp failed on $top: [string range $text end-2000 end]"
    }
    return $text
}

# routing violations in detailed routing's report, one "violation type"
# record each; an empty report is a clean route
proc ldd::logic::drc_count {path} {
    set text [read_file $path]
    set count [llength [regexp -all -inline -line {^\s*violation type:} $text]]
    if {$count == 0 && [string trim $text] ne ""} {
        error "$path: no violation records in a report that is not empty"
    }
    return $count
}

# last count that a log gives by a message, such as the DRC count at the end
# of detailed routing or the net count of the last antenna check
proc ldd::logic::last_count {path pattern} {
    set text [read_file $path]
    set matches [regexp -all -inline -line $pattern $text]
    if {[llength $matches] == 0} {
        error "$path: no line matches $pattern"
    }
    return [lindex $matches end]
}

proc ldd::logic::route_drc {path} {
    last_count $path {DRT-0199\]\s+Number of violations = (\d+)}
}

proc ldd::logic::antenna_nets {path} {
    last_count $path {ANT-0002\]\s+Found (\d+) net violations}
}

# worst (least) slack of a dict of corner and slack, as corner and value
proc ldd::logic::worst {slacks} {
    if {[dict size $slacks] == 0} {
        error "no slack"
    }
    set worst ""
    dict for {corner slack} $slacks {
        if {![string is double -strict $slack] || abs($slack) > 1e3} {
            error "slack at $corner is not a timed value: $slack"
        }
        if {$worst eq "" || $slack < [lindex $worst 1]} {
            set worst [list $corner $slack]
        }
    }
    return $worst
}
