# piecewise-linear die current for a bit pattern: each edge a straight ramp
# whose 20-80% time is rise or fall, or its own entry in durations, delayed
# by latency plus its own offset
proc synthetic_wave {path bits ui latency rise fall low high {offsets {}} {durations {}}} {
    set handle [open $path w]
    set level [expr {[lindex $bits 0] ? $high : $low}]
    puts $handle "0 $level"
    set previous [lindex $bits 0]
    for {set index 1} {$index < [llength $bits]} {incr index} {
        set bit [lindex $bits $index]
        if {$bit == $previous} continue
        set offset 0.0
        if {[dict exists $offsets $index]} {set offset [dict get $offsets $index]}
        set duration [expr {$bit ? $rise : $fall}]
        if {[dict exists $durations $index]} {set duration [dict get $durations $index]}
        set full [expr {$duration / 0.6}]
        set centre [expr {$index * $ui + $latency + $offset}]
        set from [expr {$bit ? $low : $high}]
        set to [expr {$bit ? $high : $low}]
        puts $handle "[expr {$centre - $full / 2}] $from"
        puts $handle "[expr {$centre + $full / 2}] $to"
        set previous $bit
    }
    puts $handle "[expr {([llength $bits] + 3) * $ui}] [expr {$previous ? $high : $low}]"
    close $handle
}
