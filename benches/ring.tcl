# ring after one edge each way at code 31: PE_OFF, the corner's codes, and
# full amplitude for the pulse pairs' stress
set root [pwd]
foreach file {measure.tcl bench.tcl} {
    source [file join $root tcl $file]
}

foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "ring: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
lassign [ldd::bench::codes_for [file join $root benches pe_codes.csv] $env(SIGNOFF_CORNER)] dly pea
set header [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]

# data low to 3 ns, high to 6 ns, then low
set stimulus [file join $folder edge.sp]
set handle [open $stimulus w]
puts $handle {vdinp dinp_source 0 pwl(0 {vdd-0.4} 2.958n {vdd-0.4} 3.042n {vdd} 5.958n {vdd} 6.042n {vdd-0.4})}
puts $handle {vdinn dinn_source 0 pwl(0 {vdd} 2.958n {vdd} 3.042n {vdd-0.4} 5.958n {vdd-0.4} 6.042n {vdd})}
close $handle

set rise_at 3e-9
set fall_at 6e-9
set settled_at 5.9e-9
set ring_span 1.5e-9

# on-side cascode, read as its channel current ([id] leaves out the
# junction currents); pulse pairs' drains, sources and gates
set cascode_vector {@m.xdut.xcore.xswitch.xmcp.msky130_fd_pr__nfet_g5v0d10v5[id]}
set vectors [list v(IMONP) v(OUTP) $cascode_vector v(xdut.dp) v(xdut.dn) v(xdut.ddp) v(xdut.ddn) \
    v(xdut.xcore.xpulse.xp) v(xdut.xcore.xpulse.xn) v(xdut.xcore.xpulse.ta) v(xdut.xcore.xpulse.tb)]
set names {imon pad cascode dp dn ddp ddn xp xn ta tb}

# pair devices as drain, gate, source; bulk at VSS
set pairs {{xn dp ta} {xp dn ta} {xp ddp tb} {xn ddn tb}}

set runs [list off [list 1 $pea] codes [list 0 $pea]]
if {$pea != 7} {
    lappend runs full [list 0 7]
}

proc read_columns {path count} {
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set times {}
    set columns [lrepeat $count {}]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $count + 1} {
            error "$path: expected [expr {$count + 1}] columns: $line"
        }
        lappend times [lindex $line 0]
        for {set index 0} {$index < $count} {incr index} {
            lset columns $index [list {*}[lindex $columns $index] [lindex $line [expr {$index + 1}]]]
        }
    }
    if {[llength $times] < 100} {error "$path: only [llength $times] points"}
    set waves {}
    foreach values $columns {
        lappend waves [list $times $values]
    }
    return $waves
}

proc extreme {wave from to kind} {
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
    if {$best eq ""} {error "no points between $from and $to"}
    return [list $best $best_time]
}

proc first_crossing {wave level from direction} {
    foreach crossing [ldd::measure::crossings $wave $level $from] {
        lassign $crossing time sense
        if {$sense == $direction} {return $time}
    }
    error "no crossing of $level after $from"
}

set results [dict create]
set cpu 0
if {[catch {
    foreach {run setting} $runs {
        lassign $setting pe_off code
        set codes [dict create modcode 31 dlycode $dly peacode $code pe_off $pe_off force_en 0 force_val 0 rep_en 0]
        set wave_file ring_$run.txt
        set control [list "save [join $vectors]" "tran 1p 8n 0 2p" "wrdata $wave_file [join $vectors]"]
        set deck [file join $folder ring_$run.sp]
        set handle [open $deck w]
        puts -nonewline $handle [ldd::bench::deck $root "ring at $env(SIGNOFF_CORNER), $run" $header $codes $stimulus $control]
        close $handle
        set cpu [expr {$cpu + [ldd::bench::run $folder $deck $wave_file]}]

        set waves [read_columns [file join $folder $wave_file] [llength $vectors]]
        foreach name $names wave $waves {
            set $name $wave
        }

        # overshoot after the rising and the falling laser current
        set low [ldd::measure::value_at $imon [expr {$rise_at - 0.1e-9}]]
        set high [ldd::measure::value_at $imon $settled_at]
        set swing [expr {$high - $low}]
        if {$swing < 10} {error "$run: modulation of only $swing mA"}
        set peak [lindex [extreme $imon $rise_at [expr {$rise_at + $ring_span}] max] 0]
        set trough [lindex [extreme $imon $fall_at [expr {$fall_at + $ring_span}] min] 0]
        set over_rise [expr {100.0 * ($peak - $high) / $swing}]
        set over_fall [expr {100.0 * ($low - $trough) / $swing}]
        dict set results $run overshoot [expr {max($over_rise, $over_fall)}]
        dict set results $run pad_min [lindex [extreme $pad $rise_at $fall_at min] 0]

        # D's crossing against the laser current's mid-level crossing, rising edge
        set laser_time [first_crossing $imon [expr {($low + $high) / 2.0}] $rise_at 1]
        set d [list [lindex $dp 0] [lmap a [lindex $dp 1] b [lindex $dn 1] {expr {$a - $b}}]]
        dict set results $run d_start [expr {1e12 * ([first_crossing $d 0 $rise_at 1] - $laser_time)}]

        # channel-current sag through the pad's dip
        set settled [ldd::measure::value_at $cascode $settled_at]
        set reached [first_crossing $cascode $settled $rise_at 1]
        set dip [lindex [extreme $cascode $reached [expr {$rise_at + $ring_span}] min] 0]
        dict set results $run sag [expr {max(0.0, 100.0 * ($settled - $dip) / $settled)}]

        # largest voltage between two terminals of a pair device
        set stress 0
        foreach device $pairs {
            lassign $device drain gate source
            foreach v_drain [lindex [set $drain] 1] v_gate [lindex [set $gate] 1] v_source [lindex [set $source] 1] {
                foreach value [list $v_drain $v_gate $v_source [expr {$v_drain - $v_gate}] \
                        [expr {$v_drain - $v_source}] [expr {$v_gate - $v_source}]] {
                    if {abs($value) > $stress} {set stress [expr {abs($value)}]}
                }
            }
        }
        dict set results $run stress $stress
        puts [format "%s: pe_off %d pea %d, overshoot rise %.2f fall %.2f %%, pad minimum %.3f V, D at %.1f ps, sag %.2f %%, pairs %.3f V" \
            $run $pe_off $code $over_rise $over_fall [dict get $results $run pad_min] \
            [dict get $results $run d_start] [dict get $results $run sag] $stress]
    }
} message]} {
    puts stderr "ring: $message"
    exit 1
}

set off [dict get $results off]
set on [dict get $results codes]
set stress 0
set pad_min 1e9
set sag 0
dict for {run figures} $results {
    set stress [expr {max($stress, [dict get $figures stress])}]
    if {$run ne "full"} {
        set pad_min [expr {min($pad_min, [dict get $figures pad_min])}]
        set sag [expr {max($sag, [dict get $figures sag])}]
    }
}

puts "ring at $env(SIGNOFF_CORNER) took [format %.0f $cpu] s of cpu"
puts [format "overshoot_pct = %.4g" [dict get $on overshoot]]
puts [format "overshoot_off_pct = %.4g" [dict get $off overshoot]]
puts [format "pulse_gain_pct = %.4g" [expr {[dict get $off overshoot] - [dict get $on overshoot]}]]
puts [format "pad_min_v = %.4g" $pad_min]
puts [format "pulse_thin_max_v = %.4g" $stress]
puts [format "sag_pct = %.4g" $sag]
puts [format "d_start_ps = %.4g" [dict get $on d_start]]
puts "dly_code = $dly"
puts "pea_code = $pea"
