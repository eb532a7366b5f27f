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

test switch-table {a step of the stack current as a share of the modulation, the compliance at its own pad taken out} -body {
    set times {}
    set currents {}
    set pads {}
    for {set k 0} {$k <= 8000} {incr k} {
        set t [expr {$k * 1e-12}]
        lappend times $t
        lappend currents [expr {$t < 1.1e-9 ? 0.0 : 31e-3}]
        lappend pads [expr {$t < 1.1e-9 ? 1.6 : ($t < 1.3e-9 ? 0.4 : 1.3)}]
    }
    set stack {V_STACK 0.1 V_KNEE 0.2}
    set table [ldd::model::switch_table [list $times $currents] [list $times $pads] 1e-9 31e-3 0.0 $stack 1.3 1]
    set held [ldd::model::compliance_at $stack 1.3]
    set dipped [ldd::model::compliance_at $stack 0.4]
    list [llength $table] [lindex $table 0] [near [lindex $table 500] [expr {$held / $dipped}] 1e-9] \
        [near [lindex $table 1000] 1.0 1e-9] [lindex $table end]
} -result {4301 0.0 1 1 1.0}

test pulse-marks {start, width and sign of a pulse table} -body {
    set lift {}
    for {set k 0} {$k < 4301} {incr k} {
        set t [expr {($k - 300) * 1e-12}]
        lappend lift [expr {($t > 150e-12 && $t < 300e-12) ? -3e-3 : 0.0}]
    }
    set marks [ldd::model::pulse_marks $lift]
    list [dict get $marks sign] [near [dict get $marks amplitude] 3e-3 1e-9] \
        [near [dict get $marks start] 150e-12 1.5e-12] [near [dict get $marks width] 150e-12 2e-12]
} -result {-1 1 1 1}

test pulse-marks-none {a pulse table under 0.2 mA gives no pulse} -body {
    dict get [ldd::model::pulse_marks [lrepeat 4301 0.1e-3]] sign
} -result 0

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
    # output admittance at 2 GHz with a 0.2 pF and 1 kohm loss branch
    set omega2 [expr {4 * acos(-1) * 1e9}]
    lassign [ldd::model::admittance_series 150.0 0.0 $c_snub $omega2] g_snub b_snub
    lassign [ldd::model::admittance_series_load $c_coupler [list [expr {1.0 / $r_load}] [expr {$omega2 * $c_load}]] $omega2] g_coupler b_coupler
    lassign [ldd::model::admittance_series 1e3 0.0 0.2e-12 $omega2] g_loss b_loss
    set network [ldd::model::network [dict create c_total [expr {$c_out + 0.2e-12 + $c_snub + $c_coupler}] \
        c_x_cap_coupler $c_coupler c_x_cap_snub $c_snub r_x_res_snub 150.0 r_x_res_load 101.0 \
        h_real $h_real h_imag $h_imag \
        y_real [expr {$g_snub + $g_coupler + $g_loss}] \
        y_imag [expr {$b_snub + $b_coupler + $b_loss + $omega2 * $c_out}]]]
    list [near [dict get $network C_OUT] $c_out 1e-16] [near [dict get $network R_LOAD] $r_load 0.01] \
        [near [dict get $network C_LOAD] $c_load 1e-16] [near [dict get $network C_LOSS] 0.2e-12 1e-16] \
        [near [dict get $network R_LOSS] 1e3 0.1] [dict get $network R_SNUB]
} -result {1 1 1 1 1 150.0}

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
