namespace eval ldd::register {
    # update register bits and the pins they drive
    variable pins {FORCE_EN 0 FORCE_VAL 1 PE_OFF 2 REP_EN 3}

    # TCK periods that one command takes: eight shifts and an update
    variable length 9
}

# update register word that sets the named pins and clears the others
proc ldd::register::word {names} {
    variable pins
    set word 0
    foreach name $names {
        if {![dict exists $pins $name]} {
            error "no test pin $name"
        }
        set word [expr {$word | (1 << [dict get $pins $name])}]
    }
    return $word
}

# time of the TCK rising edge that copies a command's word to the pins
proc ldd::register::update_time {start period} {
    variable length
    return [expr {$start + ($length - 0.5) * $period}]
}

# levels of TCK, RST_N, SHIFT, UPDATE and SDI as {time level} lists. RST_N
# is low until reset_end. Each command {start word} shifts its word in, bit
# 7 first, on eight TCK rising edges and copies it to the update register
# on a ninth. Inputs change on TCK's falling edge, half a period from each
# rising edge.
proc ldd::register::schedule {reset_end commands period} {
    variable length
    set levels [dict create tck {{0 0}} rst_n [list {0 0} [list $reset_end 1]] \
        shift {{0 0}} update {{0 0}} sdi {{0 0}}]
    set free $reset_end
    foreach command $commands {
        lassign $command start word
        if {$start < $free} {
            error "command at $start starts before the last one ends"
        }
        if {$word < 0 || $word > 255} {
            error "command word $word is not eight bits"
        }
        for {set bit 0} {$bit < $length} {incr bit} {
            set time [expr {$start + $bit * $period}]
            if {$bit < 8} {
                dict lappend levels sdi [list $time [expr {($word >> (7 - $bit)) & 1}]]
                dict lappend levels shift [list $time 1]
            } else {
                dict lappend levels sdi [list $time 0]
                dict lappend levels shift [list $time 0]
                dict lappend levels update [list $time 1]
            }
            dict lappend levels tck [list [expr {$time + 0.5 * $period}] 1] [list [expr {$time + $period}] 0]
        }
        set free [expr {$start + $length * $period}]
        dict lappend levels update [list $free 0]
    }
    return $levels
}

# pwl source of one input from its levels, each change a ramp of ramp
proc ldd::register::input_source {name node levels ramp} {
    set points {}
    set previous ""
    foreach change $levels {
        lassign $change time level
        if {$level eq $previous} continue
        set value [expr {$level ? "{vdd}" : 0}]
        if {$previous eq ""} {
            lappend points 0 $value
        } else {
            lappend points [format %.7g $time] [expr {$previous ? "{vdd}" : 0}] \
                [format %.7g [expr {$time + $ramp}]] $value
        }
        set previous $level
    }
    return [ldd::stimulus::pwl $name $node $points]
}

# ldd_treg inside d_cosim: register inputs from the pwl nodes through
# bridges at mid-supply, its four pins through bridges with edges of ramp
# and then 1 kohm, as the other benches drive them
proc ldd::register::netlist {levels vvp ramp} {
    variable pins
    set lines {}
    foreach input {tck rst_n shift update sdi} {
        lappend lines [input_source v$input $input [dict get $levels $input] $ramp]
    }

    # a bridge with a band between in_low and in_high passes an unknown
    # level, which Icarus takes as a clock edge, so both sit at vdd/2
    lappend lines "aregister_in \[tck rst_n shift update sdi\] \[tck_d rst_n_d shift_d update_d sdi_d\] register_in"
    lappend lines ".model register_in adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)"
    lappend lines "aregister \[tck_d rst_n_d shift_d update_d sdi_d\] \[sdo_d force_en_d force_val_d pe_off_d rep_en_d\] register"
    lappend lines ".model register d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\] delay=1p"
    lappend lines "aregister_out \[force_en_d force_val_d pe_off_d rep_en_d\] \[pins_force_en pins_force_val pins_pe_off pins_rep_en\] register_out"
    lappend lines ".model register_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=$ramp t_fall=$ramp)"
    foreach pin [dict keys $pins] {
        set node [string tolower $pin]
        lappend lines "r$node $pin pins_$node 1k"
    }
    return [join $lines \n]\n
}
