namespace eval ldd::measure {}

# two columns from ngspice wrdata (wr_singlescale): time and value
proc ldd::measure::read_wave {path} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle

    set times {}
    set values {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != 2
                || ![string is double -strict [lindex $line 0]]
                || ![string is double -strict [lindex $line 1]]} {
            error "$path:$number: not a time and a value: $line"
        }
        lassign $line time value
        if {[llength $times] && $time < [lindex $times end]} {
            error "$path:$number: time runs backwards"
        }
        lappend times $time
        lappend values $value
    }
    if {[llength $times] < 16} {
        error "$path: only [llength $times] points"
    }
    return [list $times $values]
}

proc ldd::measure::value_at {wave time} {
    lassign $wave times values
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$time <= [lindex $times 0] || $time >= [lindex $times end]} {
        error "time $time is outside the waveform"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $time} {set low $middle} else {set high $middle}
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    set v1 [lindex $values $high]
    if {$t1 == $t0} {return $v1}
    return [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
}

# crossings of level as {time direction}, direction 1 rising, -1 falling
proc ldd::measure::crossings {wave level {from -1e99} {to 1e99}} {
    lassign $wave times values
    set result {}
    set previous_time [lindex $times 0]
    set previous [expr {[lindex $values 0] - $level}]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set offset [expr {$value - $level}]
        if {($previous < 0 && $offset >= 0) || ($previous >= 0 && $offset < 0)} {
            set crossing [expr {$previous_time + double($time - $previous_time) * (-$previous) / ($offset - $previous)}]
            if {$crossing >= $from && $crossing <= $to} {
                lappend result [list $crossing [expr {$offset >= 0 ? 1 : -1}]]
            }
        }
        set previous_time $time
        set previous $offset
    }
    return $result
}

proc ldd::measure::wrap {phase period} {
    set phase [expr {fmod($phase, $period)}]
    if {$phase >= $period / 2.0} {set phase [expr {$phase - $period}]}
    if {$phase < -$period / 2.0} {set phase [expr {$phase + $period}]}
    return $phase
}

# mean phase of the crossings of level between from and to against the bit
# grid that starts at start, from 0 to ui
proc ldd::measure::grid_phase {wave level start from to ui} {
    set edges [crossings $wave $level $from $to]
    if {[llength $edges] < 4} {
        error "only [llength $edges] crossings of mid-level"
    }
    set pi [expr {acos(-1)}]
    set sum_cos 0.0
    set sum_sin 0.0
    foreach edge $edges {
        set angle [expr {2 * $pi * ([lindex $edge 0] - $start) / $ui}]
        set sum_cos [expr {$sum_cos + cos($angle)}]
        set sum_sin [expr {$sum_sin + sin($angle)}]
    }
    set phase [expr {atan2($sum_sin, $sum_cos) * $ui / (2 * $pi)}]
    if {$phase < 0} {set phase [expr {$phase + $ui}]}
    return $phase
}

# 20-80% edge time between settled levels low and high, on the edge that
# starts near start; direction 1 for a rise, -1 for a fall
proc ldd::measure::edge_time {wave low high start direction ui} {
    set swing [expr {$high - $low}]
    if {$swing <= 0} {
        error "settled high $high is not above settled low $low"
    }
    set level20 [expr {$low + 0.2 * $swing}]
    set level80 [expr {$low + 0.8 * $swing}]
    if {$direction < 0} {
        lassign [list $level80 $level20] first second
    } else {
        lassign [list $level20 $level80] first second
    }
    set window_end [expr {$start + $ui}]
    set ends [crossings $wave $second [expr {$start - 0.5 * $ui}] $window_end]
    set end_time ""
    foreach crossing $ends {
        if {[lindex $crossing 1] == $direction} {
            set end_time [lindex $crossing 0]
            break
        }
    }
    if {$end_time eq ""} {
        error "no [expr {$direction > 0 ? {rising} : {falling}}] edge reaches 20-80% near $start"
    }
    set begin_time ""
    foreach crossing [crossings $wave $first [expr {$start - 0.5 * $ui}] $end_time] {
        if {[lindex $crossing 1] == $direction} {
            set begin_time [lindex $crossing 0]
        }
    }
    if {$begin_time eq ""} {
        error "edge near $start never crosses the starting level"
    }
    return [expr {$end_time - $begin_time}]
}

# bits: the pattern driven from time start, one bit each ui; measured_count
# bits from index measured_from are judged, and a bit must follow them.
# Returns a dict of figures in ps and bits; rise_bit and fall_bit index the
# slowest edges.
proc ldd::measure::pattern {wave bits start ui measured_from measured_count {max_latency_ui 4}} {
    set count [expr {$measured_from + $measured_count}]
    if {$measured_from < 1 || $measured_count < 8 || $count >= [llength $bits]} {
        error "measured bits must have a bit before and after them"
    }

    # settled levels at the ends of the longest runs
    set window [lrange $bits $measured_from [expr {$count - 1}]]
    lassign [ldd::prbs::longest_run $window 1] run1_start run1_length
    lassign [ldd::prbs::longest_run $window 0] run0_start run0_length
    if {$run1_length < 2 || $run0_length < 2} {
        error "pattern has no run of two equal bits"
    }

    # mid-level crossings, phase against the bit grid
    lassign $wave times values
    set first [expr {$start + $measured_from * $ui}]
    set last [lindex $times end]
    set judged_end [expr {$start + $count * $ui}]
    set sorted [lsort -real $values]
    set high_guess [lindex $sorted end]
    set low_guess [lindex $sorted 0]
    set phase [grid_phase $wave [expr {($high_guess + $low_guess) / 2.0}] $start $first $judged_end $ui]

    # latency in whole bits: the shift whose eye-centre samples match the pattern best
    set best ""
    for {set shift 0} {$shift <= $max_latency_ui} {incr shift} {
        set centre_last [expr {$start + ($count - 1 + $shift) * $ui + $phase + 0.5 * $ui}]
        if {$centre_last >= $last} break
        set high [value_at $wave [expr {$start + ($measured_from + $run1_start + $run1_length - 1 + $shift) * $ui + $phase + 0.5 * $ui}]]
        set low [value_at $wave [expr {$start + ($measured_from + $run0_start + $run0_length - 1 + $shift) * $ui + $phase + 0.5 * $ui}]]
        set middle [expr {($high + $low) / 2.0}]
        set errors 0
        for {set index $measured_from} {$index < $count} {incr index} {
            set sample [value_at $wave [expr {$start + ($index + $shift) * $ui + $phase + 0.5 * $ui}]]
            if {($sample > $middle) != [lindex $bits $index]} {incr errors}
        }
        if {$best eq "" || $errors < [lindex $best 1]} {
            set best [list $shift $errors $high $low $middle]
        }
    }
    if {$best eq ""} {
        error "waveform ends before the last bit's eye centre"
    }
    lassign $best shift errors high low middle

    # jitter: spread of the crossings of the settled mid-level against the grid
    set residuals {}
    set grid_start [expr {$start + ($measured_from + $shift) * $ui + $phase - 0.5 * $ui}]
    set grid_end [expr {$grid_start + $measured_count * $ui}]
    foreach edge [crossings $wave $middle $grid_start $grid_end] {
        lappend residuals [wrap [expr {[lindex $edge 0] - $start - $phase}] $ui]
    }
    set residuals [lsort -real $residuals]
    set jitter [expr {[lindex $residuals end] - [lindex $residuals 0]}]

    # every edge of the judged bits, 20-80% of the settled levels, slowest
    # rise and fall reported; a waveform too broken for edges still gives its
    # errors and jitter, with the edges empty and edge_fault saying why
    set figures [dict create dj_ps [expr {$jitter * 1e12}] bit_errors $errors high $high low $low \
        latency_ps [expr {(($shift * $ui) + $phase) * 1e12}] crossings [llength $residuals] \
        rise_ps "" fall_ps "" rise_bit "" fall_bit "" edges 0 edge_fault ""]
    if {[catch {
        set slowest [dict create 1 {0 ""} -1 {0 ""}]
        set edges 0
        for {set index $measured_from} {$index < $count} {incr index} {
            set bit [lindex $bits $index]
            if {$bit == [lindex $bits $index-1]} continue
            set direction [expr {$bit ? 1 : -1}]
            set edge_start [expr {$start + ($index + $shift) * $ui + $phase}]
            set time [edge_time $wave $low $high $edge_start $direction $ui]
            if {$time > [lindex [dict get $slowest $direction] 0]} {
                dict set slowest $direction [list $time $index]
            }
            incr edges
        }
        foreach {name direction} {rise 1 fall -1} {
            lassign [dict get $slowest $direction] time index
            if {$index eq ""} {error "no [expr {$direction > 0 ? {rising} : {falling}}] edge in the judged bits"}
            dict set figures ${name}_ps [expr {$time * 1e12}]
            dict set figures ${name}_bit $index
        }
        dict set figures edges $edges
    } message]} {
        foreach name {rise_ps fall_ps rise_bit fall_bit} {dict set figures $name ""}
        dict set figures edge_fault $message
    }
    return $figures
}

# eye-centre samples after from, of the last bit of every run of at least
# three equal bits so that the ring of the edge has died: zeros against the
# low level of the last four such zeros, ones against that low level plus
# swing. Returns the time after from of the last sample more than tolerance
# (a share of swing) off.
proc ldd::measure::settling {wave bits start ui from tolerance swing} {
    lassign $wave times values
    set last [lindex $times end]
    set sorted [lsort -real $values]
    set middle [expr {([lindex $sorted end] + [lindex $sorted 0]) / 2.0}]
    set phase [grid_phase $wave $middle $start $start $last $ui]

    # latency: whole bits that best line the samples up with the pattern
    set best ""
    for {set shift 0} {$shift <= 4} {incr shift} {
        set samples {}
        for {set index 0} {$index < [llength $bits]} {incr index} {
            set time [expr {$start + ($index + $shift) * $ui + $phase + 0.5 * $ui}]
            if {$time <= $from} continue
            if {$time >= $last} break
            set bit [lindex $bits $index]
            set settled_run [expr {$index >= 2 && [lindex $bits $index-1] == $bit
                && [lindex $bits $index-2] == $bit && [lindex $bits $index+1] ne $bit}]
            if {$settled_run} {
                lappend samples [list $time $bit [value_at $wave $time]]
            }
        }
        set errors 0
        foreach sample $samples {
            if {([lindex $sample 2] > $middle) != [lindex $sample 1]} {incr errors}
        }
        if {$best eq "" || $errors < [lindex $best 0]} {
            set best [list $errors $samples]
        }
    }
    set samples [lindex $best 1]
    set ones [lsearch -all -inline -index 1 $samples 1]
    set zeros [lsearch -all -inline -index 1 $samples 0]
    if {[llength $ones] < 5 || [llength $zeros] < 5} {
        error "too few settled bits after the step to judge settling"
    }
    set low 0.0
    foreach sample [lrange $zeros end-3 end] {set low [expr {$low + [lindex $sample 2] / 4.0}]}
    set high [expr {$low + $swing}]
    set limit [expr {$tolerance * $swing}]
    set settled $from
    foreach sample $samples {
        lassign $sample time bit value
        set target [expr {$bit ? $high : $low}]
        if {abs($value - $target) > $limit} {set settled $time}
    }
    return [expr {$settled - $from}]
}

# several columns from ngspice wrdata with wr_singlescale: time, then one
# value per vector; returns one wave per vector
proc ldd::measure::read_columns {path count} {
    if {![file readable $path]} {
        error "no waveform file $path"
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set times {}
    for {set index 0} {$index < $count} {incr index} {
        set columns($index) {}
    }
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $count + 1} {
            error "$path:$number: expected [expr {$count + 1}] columns: $line"
        }
        foreach field $line {
            if {![string is double -strict $field]} {
                error "$path:$number: not a number: $field"
            }
        }
        set time [lindex $line 0]
        if {[llength $times] && $time < [lindex $times end]} {
            error "$path:$number: time runs backwards"
        }
        lappend times $time
        for {set index 0} {$index < $count} {incr index} {
            lappend columns($index) [lindex $line $index+1]
        }
    }
    if {[llength $times] < 16} {
        error "$path: only [llength $times] points"
    }
    set waves {}
    for {set index 0} {$index < $count} {incr index} {
        lappend waves [list $times $columns($index)]
    }
    return $waves
}

# largest (kind max) or smallest (kind min) value between from and to, as
# {value time}
proc ldd::measure::extreme {wave from to kind} {
    lassign $wave times values
    set best ""
    set best_time ""
    foreach time $times value $values {
        if {$time < $from || $time > $to} continue
        if {$best eq "" || ($kind eq "max" && $value > $best) || ($kind eq "min" && $value < $best)} {
            set best $value
            set best_time $time
        }
    }
    if {$best eq ""} {
        error "no points between $from and $to"
    }
    return [list $best $best_time]
}

# first crossing of level after from in direction 1 (rising) or -1 (falling)
proc ldd::measure::first_crossing {wave level from direction} {
    foreach crossing [crossings $wave $level $from] {
        lassign $crossing time sense
        if {$sense == $direction} {return $time}
    }
    error "no [expr {$direction > 0 ? {rising} : {falling}}] crossing of $level after $from"
}

# difference of two waves on the same time points (a differential pair)
proc ldd::measure::difference {positive negative} {
    lassign $positive times values
    return [list $times [lmap a $values b [lindex $negative 1] {expr {$a - $b}}]]
}
