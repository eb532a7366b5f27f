namespace eval ldd::eye {}

# figures of the judged period of the framed prbs7 pattern
proc ldd::eye::prbs7 {wave} {
    set bits [ldd::prbs::framed [ldd::prbs::prbs7] $ldd::timing::lead $ldd::timing::trail]
    return [ldd::measure::pattern $wave $bits $ldd::timing::start $ldd::timing::ui \
        $ldd::timing::lead $ldd::timing::period]
}

# one trace a bit, from a quarter bit before its crossing to a quarter after
# the next, as time in the bit (ps) and value, traces apart by blank lines;
# returns the lowest and highest value written
proc ldd::eye::traces {wave figures path} {
    set ui $ldd::timing::ui
    set first [expr {$ldd::timing::start + $ldd::timing::lead * $ui + [dict get $figures latency_ps] * 1e-12}]
    set handle [open $path w]
    lassign $wave times values
    set cursor 0
    set lowest ""
    set highest ""
    for {set bit 0} {$bit < $ldd::timing::period} {incr bit} {
        set from [expr {$first + ($bit - 0.25) * $ui}]
        set to [expr {$from + 1.5 * $ui}]
        while {$cursor < [llength $times] && [lindex $times $cursor] < $from} {incr cursor}
        for {set index $cursor} {$index < [llength $times] && [lindex $times $index] <= $to} {incr index} {
            set value [lindex $values $index]
            puts $handle "[expr {([lindex $times $index] - $from) * 1e12 - 0.25 * $ui * 1e12}] $value"
            if {$lowest eq "" || $value < $lowest} {set lowest $value}
            if {$highest eq "" || $value > $highest} {set highest $value}
        }
        puts $handle ""
    }
    close $handle
    if {$lowest eq ""} {
        error "no point of the waveform lies in the judged period"
    }
    return [list $lowest $highest]
}
