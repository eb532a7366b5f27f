# the macro on transistors at code 31 and the corner's pulse codes, its test
# pins driven by ldd_treg running in Icarus inside ngspice (d_cosim): reset
# and normal data, forced high, forced low, PE_OFF, then REP_EN
set root [pwd]
foreach file {measure.tcl stimulus.tcl timing.tcl bench.tcl register.tcl} {
    source [file join $root tcl $file]
}

lassign [ldd::bench::signoff_run cosim] corner folder header process
lassign [ldd::bench::codes_for [file join $root benches pe_codes.csv] $process] dly pea
set codes [dict create modcode 31 dlycode $dly peacode $pea]

# TCK runs at 1 GHz so that the shifts cost little simulated time. The
# register is RTL without delays, so only the pins' edges reach the macro.
set ui 400e-12
set tck 1e-9
set ramp 100e-12
set reset_end 1e-9
set toggles 12
set replica_wait 1.5e-6

# first bit boundary at least delay after time
proc bit_after {time delay} {
    global ui
    return [expr {int(ceil(($time + $delay) / $ui - 1e-6))}]
}

proc at {bit} {
    global ui
    return [expr {$bit * $ui}]
}

# normal data: one edge each way as in the ring bench, then low and high
# held for 10 ns each for the settled levels
set edge_rise 8
set edge_fall 16
set low_end [expr {$edge_fall + 25}]
set high_end [expr {$low_end + 25}]
set ones [list [list $edge_rise $edge_fall] [list $low_end $high_end]]

# data are held low while the register shifts. Forced data toggle from
# 4 ns after the update, once the forced level has settled. The edges with
# PE_OFF start 6 ns after it, because turning the pulse stage off dips the
# laser current by about 1.7 mA for some 2 ns. REP_EN connects the
# replica's gates to the bits' bias line VBD, which then takes about a
# microsecond to recover, so the run ends 1.5 us after it.
set commands {}
set schedule {}
set start [at [expr {$high_end + 2}]]
foreach {label pins} {
    "force high" {FORCE_EN FORCE_VAL}
    "force low" {FORCE_EN}
    "PE_OFF" {PE_OFF}
    "REP_EN" {REP_EN}
} {
    set update [ldd::register::update_time $start $tck]
    lappend commands [list $start [ldd::register::word $pins]]
    switch -- $label {
        "PE_OFF" {
            set first [bit_after $update 6e-9]
            set last [expr {$first + 8}]
            lappend ones [list $first $last]
        }
        "REP_EN" {
            set first [bit_after $update 0]
            set last [bit_after $update $replica_wait]
        }
        default {
            set first [bit_after $update 4e-9]
            set last [expr {$first + $toggles}]
            for {set bit $first} {$bit < $last} {incr bit 2} {
                lappend ones [list $bit [expr {$bit + 1}]]
            }
        }
    }
    lappend schedule [list $label $pins $update $first $last]
    set start [at [expr {$last + 6}]]
}
set stop [at $last]

set bits [lrepeat [expr {$last + 1}] 0]
foreach run $ones {
    lassign $run from to
    for {set bit $from} {$bit < $to} {incr bit} {
        lset bits $bit 1
    }
}

# register compiled into the run folder; ngspice lowers the case of a path
# in sim_args, so the model names it from the folder
set vvp [file join $folder ldd_treg.vvp]
file delete $vvp
if {[catch {exec iverilog -g2012 -o $vvp [file join $root rtl ldd_treg.sv] 2>@1} message]} {
    puts stderr "cosim: iverilog failed on rtl/ldd_treg.sv: $message"
    exit 1
}
if {![file exists $vvp]} {
    puts stderr "cosim: iverilog wrote no $vvp"
    exit 1
}

set stimulus [file join $folder stimulus.sp]
set handle [open $stimulus w]
puts -nonewline $handle [ldd::stimulus::data_sources $bits 0 $ui $ldd::timing::edge]
puts -nonewline $handle [ldd::register::netlist [ldd::register::schedule $reset_end $commands $tck] ./ldd_treg.vvp $ramp]
close $handle

set vectors {imon v(IMONP) atest v(ATEST) supply v(test_supply) force_en v(FORCE_EN)
    force_val v(FORCE_VAL) pe_off v(PE_OFF) rep_en v(REP_EN) data_p v(dinp_source) data_n v(dinn_source)}
set saved [join [dict values $vectors]]
# The step follows the truncation error, with trtol 0.03 and up to 100 ps,
# instead of the other benches' fixed 2 ps, so that the held stretches cost
# little. At tt the windows' figures came within 0.03 points of a run at a
# fixed 2 ps. An explicit trtol also keeps XSPICE from setting it to 1.
set control [list "save [string map {v( "" ) ""} $saved]" "option trtol=0.03" \
    "tran 2p $stop 0 100p" "wrdata cosim.txt $saved"]
set deck [file join $folder cosim.sp]
set handle [open $deck w]
puts -nonewline $handle [ldd::bench::deck $root "test register in d_cosim at $corner" $header $codes \
    [list $stimulus] $control fixture.sp]
close $handle

# register commands for the picture: time and label
set handle [open [file join $folder commands.txt] w]
puts $handle "$reset_end reset"
foreach entry $schedule {
    lassign $entry label - update
    puts $handle "$update $label"
}
close $handle

if {[catch {
    set cpu [ldd::bench::run $folder $deck cosim.txt]
    foreach name [dict keys $vectors] wave [ldd::measure::read_columns [file join $folder cosim.txt] [dict size $vectors]] {
        set $name $wave
    }
} message]} {
    puts stderr "cosim: $message"
    exit 1
}

# each window checks that the pins stand as the register was told
proc check_pins {time pins} {
    global force_en force_val pe_off rep_en
    set supply [ldd::measure::value_at $::supply $time]
    foreach pin {FORCE_EN FORCE_VAL PE_OFF REP_EN} {
        set level [ldd::measure::value_at [set [string tolower $pin]] $time]
        set expected [expr {$pin in $pins ? $supply : 0.0}]
        if {abs($level - $expected) > 0.05 * $supply} {
            error [format "%s at %.4g V at %.3f ns, not %.4g V" $pin $level [expr {$time * 1e9}] $expected]
        }
    }
}

# overshoot after one edge each way, in % of the swing, as the ring bench
proc overshoot {rise fall} {
    global imon
    set low [ldd::measure::value_at $imon [expr {$rise - 0.1e-9}]]
    set high [ldd::measure::value_at $imon [expr {$fall - 0.1e-9}]]
    set swing [expr {$high - $low}]
    if {$swing < 10} {
        error "modulation of only $swing mA"
    }
    set peak [lindex [ldd::measure::extreme $imon $rise [expr {$rise + 1.5e-9}] max] 0]
    set trough [lindex [ldd::measure::extreme $imon $fall [expr {$fall + 1.5e-9}] min] 0]
    return [expr {max(100.0 * ($peak - $high) / $swing, 100.0 * ($low - $trough) / $swing)}]
}

proc replica_ma {time} {
    global supply atest
    return [expr {[ldd::measure::value_at $supply $time] - [ldd::measure::value_at $atest $time]}]
}

if {[catch {
    # settled levels of normal operation, and ATEST with REP_EN low
    set low_time [expr {[at $low_end] - 0.1e-9}]
    set high_time [expr {[at $high_end] - 0.1e-9}]
    check_pins $low_time {}
    check_pins $high_time {}
    set low [ldd::measure::value_at $imon $low_time]
    set high [ldd::measure::value_at $imon $high_time]
    set imod [expr {$high - $low}]
    set overshoot_on [overshoot [at $edge_rise] [at $edge_fall]]
    set atest_off [expr {1000.0 * [replica_ma $low_time]}]

    # forced levels while data toggle, from 1 ns into the toggles
    set forced {}
    foreach entry [lrange $schedule 0 1] {
        lassign $entry label pins update first last
        set from [expr {[at $first] + 1e-9}]
        set to [at $last]
        check_pins $from $pins
        check_pins $to $pins
        dict set forced $label [list [lindex [ldd::measure::extreme $imon $from $to min] 0] \
            [lindex [ldd::measure::extreme $imon $from $to max] 0]]
    }
    lassign [dict get $forced "force high"] high_min high_max
    lassign [dict get $forced "force low"] low_min low_max
    set force_high_err [expr {100.0 * ($high_min - $high) / $imod}]
    set force_low_err [expr {100.0 * ($low_max - $low) / $imod}]
    set ripple [expr {100.0 * max($high_max - $high_min, $low_max - $low_min) / $imod}]

    # pulse off
    lassign [lindex $schedule 2] - pins - first last
    check_pins [expr {[at $first] - 0.1e-9}] $pins
    check_pins [expr {[at $last] + 1.5e-9}] $pins
    set overshoot_off [overshoot [at $first] [at $last]]

    # replica against a hundredth of the modulation at the end of the run,
    # and its drift over the last 0.5 us
    lassign [lindex $schedule 3] - pins
    set replica_time [expr {$stop - 0.1e-9}]
    check_pins $replica_time $pins
    set replica [replica_ma $replica_time]
    set rep_err [expr {100.0 * (100.0 * $replica / $imod - 1)}]
    set rep_drift [expr {100.0 * ($replica - [replica_ma [expr {$replica_time - 0.5e-6}]]) / $replica}]
} message]} {
    puts stderr "cosim: $message"
    exit 1
}

puts "cosim at $corner took [format %.0f $cpu] s of cpu"
foreach entry $schedule {
    lassign $entry label - update
    puts [format "%s updated at %.2f ns" $label [expr {$update * 1e9}]]
}
puts [format "imod_ma = %.5g" $imod]
puts [format "force_high_err_pct = %.4g" $force_high_err]
puts [format "force_low_err_pct = %.4g" $force_low_err]
puts [format "force_ripple_pct = %.4g" $ripple]
puts [format "overshoot_pct = %.4g" $overshoot_on]
puts [format "overshoot_off_pct = %.4g" $overshoot_off]
puts [format "pulse_gain_pct = %.4g" [expr {$overshoot_off - $overshoot_on}]]
puts [format "replica_ma = %.5g" $replica]
puts [format "rep_err_pct = %.4g" $rep_err]
puts [format "rep_drift_pct = %.4g" $rep_drift]
puts [format "atest_off_ua = %.4g" $atest_off]
puts "dly_code = $dly"
puts "pea_code = $pea"
