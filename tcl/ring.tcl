namespace eval ldd::ring {
    variable rise_at 3e-9
    variable fall_at 6e-9
    variable settled_at 5.9e-9
    variable span 1.5e-9
    variable stop 8e-9

    # name and vector of every wave that the figures read; the on-side
    # cascode's bench copy gives its channel current, without the junction
    # currents
    variable vectors {
        imon v(IMONP)
        pad v(OUTP)
        cascode @m.xprobe_cascode_p.msky130_fd_pr__nfet_g5v0d10v5[id]
        dp v(xdut.dp)
        dn v(xdut.dn)
        ddp v(xdut.ddp)
        ddn v(xdut.ddn)
        xp v(xdut.xcore.xpulse_xp)
        xn v(xdut.xcore.xpulse_xn)
        ta v(xdut.xcore.xpulse_ta)
        tb v(xdut.xcore.xpulse_tb)
    }

    # pulse pair devices as drain, gate, source; bulk at VSS
    variable pairs {{xn dp ta} {xp dn ta} {xp ddp tb} {xn ddn tb}}
}

# control lines of one run of the edge stimulus
proc ldd::ring::control {wave_file} {
    variable vectors
    variable stop
    set saved [join [dict values $vectors]]
    return [list "save $saved" "tran 1p $stop 0 2p" "wrdata $wave_file $saved"]
}

# figures of one run: overshoot after either edge in % of the modulation,
# lowest pad voltage, D's crossing against the laser's mid-level crossing,
# the cascode current's sag through the dip, the pulse pairs' largest
# terminal voltage
proc ldd::ring::figures {path} {
    variable vectors
    variable rise_at
    variable fall_at
    variable settled_at
    variable span
    variable pairs
    foreach name [dict keys $vectors] wave [ldd::measure::read_columns $path [dict size $vectors]] {
        set $name $wave
    }

    set low [ldd::measure::value_at $imon [expr {$rise_at - 0.1e-9}]]
    set high [ldd::measure::value_at $imon $settled_at]
    set swing [expr {$high - $low}]
    if {$swing < 10} {
        error "$path: modulation of only $swing mA"
    }
    set peak [lindex [ldd::measure::extreme $imon $rise_at [expr {$rise_at + $span}] max] 0]
    set trough [lindex [ldd::measure::extreme $imon $fall_at [expr {$fall_at + $span}] min] 0]
    set over_rise [expr {100.0 * ($peak - $high) / $swing}]
    set over_fall [expr {100.0 * ($low - $trough) / $swing}]

    set laser [ldd::measure::first_crossing $imon [expr {($low + $high) / 2.0}] $rise_at 1]
    set d [ldd::measure::first_crossing [ldd::measure::difference $dp $dn] 0 $rise_at 1]

    set settled [ldd::measure::value_at $cascode $settled_at]
    set reached [ldd::measure::first_crossing $cascode $settled $rise_at 1]
    set dip [lindex [ldd::measure::extreme $cascode $reached [expr {$rise_at + $span}] min] 0]

    set stress 0
    foreach device $pairs {
        lassign $device drain gate source
        foreach v_drain [lindex [set $drain] 1] v_gate [lindex [set $gate] 1] v_source [lindex [set $source] 1] {
            foreach value [list $v_drain $v_gate $v_source [expr {$v_drain - $v_gate}] \
                    [expr {$v_drain - $v_source}] [expr {$v_gate - $v_source}]] {
                set stress [expr {max($stress, abs($value))}]
            }
        }
    }

    return [dict create over_rise $over_rise over_fall $over_fall \
        overshoot [expr {max($over_rise, $over_fall)}] \
        pad_min [lindex [ldd::measure::extreme $pad $rise_at $fall_at min] 0] \
        d_start_ps [expr {1e12 * ($d - $laser)}] \
        sag [expr {max(0.0, 100.0 * ($settled - $dip) / $settled)}] stress $stress]
}
