namespace eval ldd::prbs {}

# fibonacci lfsr, taps of x^order + x^tap + 1, register seeded with ones
proc ldd::prbs::sequence {order tap} {
    set register [expr {(1 << $order) - 1}]
    set length [expr {(1 << $order) - 1}]
    set bits {}
    for {set i 0} {$i < $length} {incr i} {
        set bit [expr {(($register >> ($order - 1)) ^ ($register >> ($tap - 1))) & 1}]
        lappend bits $bit
        set register [expr {(($register << 1) | $bit) & ((1 << $order) - 1)}]
    }
    return $bits
}

proc ldd::prbs::prbs7 {} {
    return [sequence 7 6]
}

proc ldd::prbs::prbs15 {} {
    return [sequence 15 14]
}

# one period with its own last bits ahead and first bits behind, so the
# judged period starts settled and its last run ends in an edge
proc ldd::prbs::framed {bits lead trail} {
    return [concat [lrange $bits end-[expr {$lead - 1}] end] $bits [lrange $bits 0 [expr {$trail - 1}]]]
}

# longest run of value, as {start length}
proc ldd::prbs::longest_run {bits value} {
    set best {0 0}
    set start -1
    set index 0
    foreach bit [concat $bits [expr {1 - $value}]] {
        if {$bit == $value} {
            if {$start < 0} {set start $index}
        } elseif {$start >= 0} {
            if {$index - $start > [lindex $best 1]} {
                set best [list $start [expr {$index - $start}]]
            }
            set start -1
        }
        incr index
    }
    return $best
}

# short pattern of the sweep and the mismatch bench: the end of prbs7, with
# its longest runs, ahead of its first 44 bits; the 40 after the first 12 are
# judged
proc ldd::prbs::short {} {
    set bits [prbs7]
    return [concat [lrange $bits end-11 end] [lrange $bits 0 43]]
}
