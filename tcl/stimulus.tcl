namespace eval ldd::stimulus {}

# pwl data sources for dinp_source and dinn_source: high at vdd, low 0.4 V
# under it, straight ramps whose 20-80% time is edge, bit i from start + i*ui.
# Times keep seven figures, because four round a 50 ps edge to 48 ps past 10 ns.
proc ldd::stimulus::data_sources {bits start ui edge} {
    set ramp [expr {$edge / 0.6}]
    set high "{vdd}"
    set low "{vdd-0.4}"
    set first [lindex $bits 0]
    set positive [list 0 [expr {$first ? $high : $low}]]
    set negative [list 0 [expr {$first ? $low : $high}]]
    set previous $first
    set index 0
    foreach bit $bits {
        if {$bit != $previous} {
            set boundary [expr {$start + $index * $ui}]
            set begin [format %.7g [expr {$boundary - $ramp / 2}]]
            set end [format %.7g [expr {$boundary + $ramp / 2}]]
            lappend positive $begin [expr {$bit ? $low : $high}] $end [expr {$bit ? $high : $low}]
            lappend negative $begin [expr {$bit ? $high : $low}] $end [expr {$bit ? $low : $high}]
            set previous $bit
        }
        incr index
    }
    return "[pwl vdinp dinp_source $positive]\n[pwl vdinn dinn_source $negative]\n"
}

proc ldd::stimulus::pwl {name node points} {
    set lines [list "$name $node 0 pwl("]
    foreach {time value} $points {
        lappend lines "+ $time $value"
    }
    lappend lines "+ )"
    return [join $lines \n]
}
