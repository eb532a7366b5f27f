package require tcltest
namespace import tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {prbs.tcl measure.tcl model.tcl} {
    source [file join $root tcl $file]
}
set work [makeDirectory model_work]
set cases [file join $root tests cases]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

proc write_wave {path times args} {
    set handle [open $path w]
    foreach time $times {
        set line [format %.6e $time]
        foreach values $args {
            append line " " [format %.9e [lindex $values [lsearch -exact $times $time]]]
        }
        puts $handle $line
    }
    close $handle
}

test spice-numbers {scale suffixes, as ngspice reads them} -body {
    lmap text {1n 600 1.73e-11 2p 20m 10meg 1u 0.5P 3k} {ldd::model::number $text}
} -result {1e-9 600.0 1.73e-11 2e-12 0.02 10000000.0 1e-6 5e-13 3000.0}

test spice-number-garbled {a word is no number} -body {
    ldd::model::number abc
} -returnCodes error -match glob -result {not a spice number*}

test laser-values {the bench laser as benches/laser.sp gives it} -body {
    set values [ldd::model::laser_values [file join $root benches laser.sp]]
    lmap name {L_WIRE R_DIE DIODE_N DIODE_IS C_PAD L_BEAD R_BEAD C_BIAS I_BIAS} {dict get $values $name}
} -result {2e-9 10.0 2.0 1.73e-11 5e-13 1e-6 600.0 2e-12 0.02}

test corner-values {supply, laser rail and temperature from a header} -body {
    ldd::model::corner_values [file join $cases model_header.spice]
} -result {vdd 1.62 vld 3.0 temp -40.0}

test corner-values-missing {a header without the laser rail stops the bench} -body {
    set path [file join $work short_header.spice]
    set handle [open $path w]
    puts $handle ".temp 27\n.param vdd=1.8"
    close $handle
    ldd::model::corner_values $path
} -returnCodes error -match glob -result {*no vld}

test instance-line {terminals and parameters of a netlist instance} -body {
    ldd::model::instance [file join $root spice ldd_core.sp] xsnubrp 2
} -result {{SNUBP VDD} {sky130_fd_pr__res_generic_po w=10 l=31.1 m=1}}

test three-poles {a plain three-pole edge: 20-80% over 2.744 time constants, half height at zero} -body {
    set step 0.5e-12
    set marks [ldd::model::edge_marks [ldd::model::edge_response 1 20e-12 0.0 100e-12 $step] -300e-12 $step 1]
    list [near [expr {[dict get $marks span] / 20e-12}] 2.7438 0.01] [near [dict get $marks t50] 0 0.5e-12] [dict get $marks peak]
} -result {1 1 0.0}

test tail-charge {the tail's charge lifts the rising edge over its settled level} -body {
    set step 0.5e-12
    set marks [ldd::model::edge_marks [ldd::model::edge_response 1 20e-12 0.8 80e-12 $step] -300e-12 $step 1]
    expr {[dict get $marks peak] > 0.1 && [dict get $marks area] > 0}
} -result 1

test switch-fit {edges drawn by the model's own law: time constants, delays and the rising overshoot are fitted back} -body {
    set step 0.5e-12
    set times {}
    set values {}
    set rise 1e-9
    set fall 3e-9
    set up [ldd::model::edge_response 1 25e-12 0.6 90e-12 $step]
    set down [ldd::model::edge_response -1 22e-12 0.6 90e-12 $step]
    for {set k 0} {$k < 10000} {incr k} {
        set t [expr {$k * $step}]
        lappend times $t
        set index_up [expr {round(($t - $rise - 120e-12 + 300e-12) / $step)}]
        set index_down [expr {round(($t - $fall - 100e-12 + 300e-12) / $step)}]
        if {$index_up < 0} {
            set value 0.0
        } elseif {$t < $fall - 200e-12} {
            set value [lindex $up [expr {min($index_up, [llength $up] - 1)}]]
        } elseif {$index_down < [llength $down]} {
            set value [lindex $down [expr {max($index_down, 0)}]]
        } else {
            set value 0.0
        }
        lappend values [expr {31e-3 * $value}]
    }
    set fit [ldd::model::switch_edges [list $times $values] $rise $fall 31e-3 0.0]
    list [near [dict get $fit TAU_RISE] 25e-12 1.5e-12] [near [dict get $fit TAU_FALL] 22e-12 1.5e-12] \
        [near [dict get $fit model_overshoot] [dict get $fit overshoot] 0.01] \
        [near [dict get $fit DELAY_RISE] 120e-12 2e-12] [near [dict get $fit DELAY_FALL] 100e-12 2e-12]
} -result {1 1 1 1 1}

test stack-compliance {a knee drawn as 1 - exp(-(v - v0)/vk) is read back} -body {
    set times {}
    set pads {}
    set currents {}
    for {set k 0} {$k <= 3900} {incr k} {
        set t [expr {$k * 10e-12}]
        set v [expr {$t < 3e-9 ? 1.8 : 1.8 - 1.8 * ($t - 3e-9) / 36e-9}]
        lappend times $t
        lappend pads $v
        lappend currents [expr {$v <= 0.12 ? 0.0 : 31e-3 * (1 - exp(-($v - 0.12) / 0.2))}]
    }
    set path [file join $work stack.txt]
    write_wave $path $times $pads $currents
    set stack [ldd::model::compliance $path]
    list [near [dict get $stack V_STACK] 0.12 0.01] [near [dict get $stack V_KNEE] 0.2 0.01]
} -result {1 1}

test stack-never-drops {a stack that holds its current down to the end is an error} -body {
    set times {}
    set pads {}
    set currents {}
    for {set k 0} {$k <= 100} {incr k} {
        lappend times [expr {$k * 0.4e-9}]
        lappend pads [expr {1.8 - 0.01 * $k}]
        lappend currents 31e-3
    }
    set path [file join $work flat.txt]
    write_wave $path $times $pads $currents
    ldd::model::compliance $path
} -returnCodes error -match glob -result {*never drops to half*}

test coupler-network {output capacitance and coupler load recovered from the core run's figures} -body {
    set omega [expr {2 * acos(-1) * 1e9}]
    lassign {0.6e-12 2.5e-12 2.7e-12 100.0 0.3e-12} c_out c_snub c_coupler r_load c_load
    # coupler into the load at 1 GHz: h = j w cc / (1/r + j w (cc + cl))
    set denominator_real [expr {1.0 / $r_load}]
    set denominator_imag [expr {$omega * ($c_coupler + $c_load)}]
    set magnitude [expr {$denominator_real ** 2 + $denominator_imag ** 2}]
    set numerator [expr {$omega * $c_coupler}]
    set h_real [expr {$numerator * $denominator_imag / $magnitude}]
    set h_imag [expr {$numerator * $denominator_real / $magnitude}]
    set network [ldd::model::network [dict create c_total [expr {$c_out + $c_snub + $c_coupler}] \
        c_x_cap_coupler $c_coupler c_x_cap_snub $c_snub r_x_res_snub 150.0 r_x_res_load 101.0 \
        h_real $h_real h_imag $h_imag]]
    list [near [dict get $network C_OUT] $c_out 1e-15] [near [dict get $network R_LOAD] $r_load 0.01] \
        [near [dict get $network C_LOAD] $c_load 1e-16] [dict get $network R_SNUB]
} -result {1 1 1 150.0}

test slow-settling {a deficit k exp(-t/tau) after each edge is read back} -body {
    set times {}
    set transistor {}
    set model {}
    set rise 1e-9
    set fall 10e-9
    for {set k 0} {$k <= 1900} {incr k} {
        set t [expr {$k * 10e-12}]
        lappend times $t
        if {$t < $rise} {
            set level 20.0
            set deficit 0.0
        } elseif {$t < $fall} {
            set level 51.0
            set deficit [expr {-0.03 * 31.0 * exp(-($t - $rise) / 2e-9)}]
        } else {
            set level 20.0
            set deficit [expr {0.03 * 31.0 * exp(-($t - $fall) / 2e-9)}]
        }
        lappend model $level
        lappend transistor [expr {$level + $deficit}]
    }
    set slow [ldd::model::slow_settling [list $times $transistor] [list $times $model] [list $rise 1 $fall -1] 31.0]
    list [near [dict get $slow K_SLOW] 0.03 0.002] [near [dict get $slow TAU_SLOW] 2e-9 0.1e-9]
} -result {1 1}

test no-slow-settling {a residual under 0.2% of the modulation gives none} -body {
    set times {}
    set values {}
    for {set k 0} {$k <= 1900} {incr k} {
        lappend times [expr {$k * 10e-12}]
        lappend values [expr {$k * 10e-12 < 1e-9 ? 20.0 : ($k * 10e-12 < 10e-9 ? 51.0 : 20.0)}]
    }
    set shifted [lmap value $values {expr {$value + 0.01}}]
    dict get [ldd::model::slow_settling [list $times $shifted] [list $times $values] [list 1e-9 1 10e-9 -1] 31.0] K_SLOW
} -result 0.0

cleanupTests
