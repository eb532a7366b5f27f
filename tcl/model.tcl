namespace eval ldd::model {
    # step pattern: a long run each way, longer than the 15 of prbs15
    variable step_bits [concat [lrepeat 8 0] [lrepeat 20 1] [lrepeat 21 0]]
    variable rise_index 8
    variable fall_index 28

    # 20-80% time of three equal poles, in time constants
    variable poles_20_80 2.7438

    # the model's files, in the order verilator reads them
    variable sources {model/ldd_model.sv model/ldd_model_tb.sv}
}

# spice value with its scale suffix
proc ldd::model::number {text} {
    set text [string tolower $text]
    if {![regexp {^([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*$} $text -> value suffix]} {
        error "not a spice number: $text"
    }
    set scale [dict create f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3 meg 1e6 g 1e9]
    if {$suffix ne ""} {
        set value [expr {$value * [dict get $scale $suffix]}]
    }
    return [expr {double($value)}]
}

proc ldd::model::read_text {path} {
    if {![file readable $path]} {error "cannot read $path"}
    set handle [open $path r]
    set text [read $handle]
    close $handle
    return $text
}

# vdd, vld and temperature of the corner, from the header signoff writes
proc ldd::model::corner_values {header} {
    set text [read_text $header]
    set values [dict create]
    foreach {pattern name} {{^\.param vdd=(\S+)} vdd {^\.param vld=(\S+)} vld {^\.temp (\S+)} temp} {
        if {![regexp -line -nocase $pattern $text -> value]} {
            error "$header: no $name"
        }
        dict set values $name [number $value]
    }
    return $values
}

# instance line of name in a netlist, as its terminals and parameters
proc ldd::model::instance {path name terminals} {
    foreach line [split [read_text $path] \n] {
        if {[string equal -nocase [lindex $line 0] $name]} {
            return [list [lrange $line 1 $terminals] [lrange $line [expr {$terminals + 1}] end]]
        }
    }
    error "$path: no instance $name"
}

# bench laser, pad and bias tee, from the laser subcircuit
proc ldd::model::laser_values {path} {
    set text [read_text $path]
    set values [dict create]
    set wire 0.0
    foreach line [split $text \n] {
        set name [string tolower [lindex $line 0]]
        switch -- $name {
            lanode - lcathode {set wire [expr {$wire + [number [lindex $line 3]]}]}
            rdie {dict set values R_DIE [number [lindex $line 3]]}
            cpad {dict set values C_PAD [number [lindex $line 3]]}
            lbead {dict set values L_BEAD [number [lindex $line 3]]}
            rbead {dict set values R_BEAD [number [lindex $line 3]]}
            cbias {dict set values C_BIAS [number [lindex $line 3]]}
            ibias {dict set values I_BIAS [number [lindex $line 3]]}
        }
    }
    dict set values L_WIRE $wire
    if {![regexp -nocase {\.model laserdiode d\(n=(\S+) is=(\S+)\)} $text -> n is]} {
        error "$path: no laser diode model"
    }
    dict set values DIODE_N [number $n]
    dict set values DIODE_IS [number $is]
    foreach name {R_DIE C_PAD L_BEAD R_BEAD C_BIAS I_BIAS} {
        if {![dict exists $values $name]} {error "$path: no value for $name"}
    }
    if {$wire <= 0} {error "$path: no bond wires"}
    return $values
}

# waves of the step run, on transistors
proc ldd::model::step_vectors {} {
    return {
        imon v(IMONP)
        pad v(OUTP)
        load v(xdut.xcore.p)
        cascode @m.xprobe_cascode_p.msky130_fd_pr__nfet_g5v0d10v5[id]
        cascode_n @m.xprobe_cascode_n.msky130_fd_pr__nfet_g5v0d10v5[id]
        outn v(OUTN)
        gp v(xdut.gp)
        gn v(xdut.gn)
        tail v(xdut.tail)
        vbn v(xdut.vbn)
        dp v(xdut.dp)
        dn v(xdut.dn)
        ddp v(xdut.ddp)
        ddn v(xdut.ddn)
    }
}

proc ldd::model::step_control {stop} {
    set saved [join [dict values [step_vectors]]]
    return [list "save $saved" "tran 1p $stop 0 2p" "wrdata step.txt $saved"]
}

proc ldd::model::step_waves {path} {
    set vectors [step_vectors]
    set waves [dict create]
    foreach name [dict keys $vectors] wave [ldd::measure::read_columns $path [dict size $vectors]] {
        dict set waves $name $wave
    }
    return $waves
}

# the stack's current against the pad, which a source in parallel with the
# laser pulls down slowly while data are held on OUTP
proc ldd::model::stack_control {} {
    return [list \
        "save v(OUTP) @m.xprobe_cascode_p.msky130_fd_pr__nfet_g5v0d10v5\[id\]" \
        "tran 10p 39n 0 20p" \
        "wrdata stack.txt v(OUTP) @m.xprobe_cascode_p.msky130_fd_pr__nfet_g5v0d10v5\[id\]"]
}

# 50% and 95% of the stack's current at 1.8 V, fitted to 1 - exp(-(v - v0)/vk)
proc ldd::model::compliance {path} {
    lassign [ldd::measure::read_columns $path 2] pad current
    lassign $pad times voltages
    set currents [lindex $current 1]
    set reference [ldd::measure::value_at $current 2.5e-9]
    if {$reference < 1e-3} {error "$path: stack current of only $reference A"}
    set v50 ""
    set v95 ""
    foreach v $voltages i $currents time $times {
        if {$time < 3e-9} continue
        if {$v95 eq "" && $i < 0.95 * $reference} {set v95 $v}
        if {$v50 eq "" && $i < 0.5 * $reference} {set v50 $v}
    }
    if {$v50 eq "" || $v95 eq ""} {error "$path: the stack never drops to half its current"}
    set knee [expr {($v95 - $v50) / log(10.0)}]
    return [dict create V_STACK [expr {$v50 - $knee * log(2.0)}] V_KNEE $knee v50 $v50 v95 $v95]
}

# core at the corner's settled levels: admittance at OUTP, coupler node
# transfer, and the kit's passives of the core on their own nodes
proc ldd::model::core_deck {title header levels codes parts} {
    set lines [list "* $title" {*}$header]
    lappend lines "vsupply VDD 0 {vdd}" "vlaser VLD 0 {vld}"
    foreach {name node} {gp GP gn GN vbn VBN dp DP dn DN ddp DDP ddn DDN outn OUTN} {
        lappend lines "v$name $node 0 [dict get $levels $name]"
    }
    lappend lines "itail TAIL 0 [dict get $levels itail]"
    lappend lines "voutp OUTP 0 [dict get $levels pad] ac 1"
    set pea [dict get $codes peacode]
    foreach bit {0 1 2} {
        lappend lines "vpea$bit PEA$bit 0 [expr {(($pea >> $bit) & 1) ? {{vdd}} : 0}]"
    }
    lappend lines "vpe_off PE_OFF 0 0"
    lappend lines "xcore VDD 0 VLD GP GN TAIL DP DN DDP DDN PEA0 PEA1 PEA2 PE_OFF VBN OUTP OUTN VCAS ldd_core"
    foreach {name part} $parts {
        lassign $part terminals parameters
        lappend lines "v$name n$name 0 [expr {[string match x_cap* $name] ? {0 ac 1} : 1}]"
        lappend lines "x$name n$name 0 $parameters"
    }
    lappend lines ".control" "set num_threads=1" "op"
    foreach {name part} $parts {
        if {![string match x_cap* $name]} {
            lappend lines "let r_$name = 1/abs(i(v$name))" "echo \"r_$name = \$&r_$name\""
        }
    }
    lappend lines "ac lin 1 10meg 10meg" "let omega = 2*pi*1e7"
    lappend lines "let c_total = abs(imag(i(voutp)))/omega" {echo "c_total = $&c_total"}
    foreach {name part} $parts {
        if {[string match x_cap* $name]} {
            lappend lines "let c_$name = abs(imag(i(v$name)))/omega" "echo \"c_$name = \$&c_$name\""
        }
    }
    lappend lines "ac lin 1 1g 1g"
    lappend lines "let h_real = real(v(xcore.p))" "let h_imag = imag(v(xcore.p))"
    lappend lines {echo "h_real = $&h_real"} {echo "h_imag = $&h_imag"}
    lappend lines "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc ldd::model::echoed {path names} {
    set text [read_text $path]
    set values [dict create]
    foreach name $names {
        if {![regexp -line "^$name = (\\S+)\\s*$" $text -> value] || ![string is double -strict $value]} {
            error "$path: no value for $name"
        }
        dict set values $name $value
    }
    return $values
}

# network of the output from the core run: coupler node load from its
# transfer at 1 GHz, with the coupler's own capacitance
proc ldd::model::network {values} {
    set c_coupler [dict get $values c_x_cap_coupler]
    set c_snub [dict get $values c_x_cap_snub]
    set c_out [expr {[dict get $values c_total] - $c_coupler - $c_snub}]
    set omega [expr {2 * acos(-1) * 1e9}]
    set hr [dict get $values h_real]
    set hi [dict get $values h_imag]
    # load admittance j w cc (1 - h) / h
    set magnitude [expr {$hr * $hr + $hi * $hi}]
    set one_minus_real [expr {1 - $hr}]
    set one_minus_imag [expr {-$hi}]
    set quotient_real [expr {($one_minus_real * $hr + $one_minus_imag * $hi) / $magnitude}]
    set quotient_imag [expr {($one_minus_imag * $hr - $one_minus_real * $hi) / $magnitude}]
    set conductance [expr {-$omega * $c_coupler * $quotient_imag}]
    set c_load [expr {$c_coupler * $quotient_real}]
    if {$c_out <= 0 || $conductance <= 0 || $c_load <= 0} {
        error "output network does not fit: c_out $c_out, load conductance $conductance, c_load $c_load"
    }
    return [dict create C_OUT $c_out C_SNUB $c_snub C_COUPLER $c_coupler \
        R_SNUB [dict get $values r_x_res_snub] R_LOAD [expr {1.0 / $conductance}] C_LOAD $c_load \
        r_load_kit [dict get $values r_x_res_load]]
}

# sampled wave on a uniform grid
proc ldd::model::grid {wave from to step} {
    set values {}
    for {set t $from} {$t <= $to + 0.5 * $step} {set t [expr {$t + $step}]} {
        lappend values [ldd::measure::value_at $wave $t]
    }
    return $values
}

# first crossing of level in a sampled list, interpolated, as a time
proc ldd::model::list_crossing {values level from step direction} {
    set previous [lindex $values 0]
    for {set k 1} {$k < [llength $values]} {incr k} {
        set value [lindex $values $k]
        if {($direction > 0 && $previous < $level && $value >= $level)
                || ($direction < 0 && $previous > $level && $value <= $level)} {
            return [expr {$from + $step * ($k - 1 + ($level - $previous) / ($value - $previous))}]
        }
        set previous $value
    }
    error "no crossing of $level"
}

# normalised switch current after one edge at time zero, on a grid from
# -300 ps: three-pole share s, tail recovery z lagging it by tau_tail, and
# the on side's share of the tail's charge, s (1 + a |s - z|)
proc ldd::model::edge_response {direction tau a tau_tail step} {
    set decay [expr {1.0 - exp(-$step / $tau_tail)}]
    set z [expr {$direction > 0 ? 0.0 : 1.0}]
    set response {}
    for {set t -300e-12} {$t <= 1000e-12} {set t [expr {$t + $step}]} {
        set y [expr {$t / $tau + 2.6741}]
        set rising [expr {$y <= 0 ? 0.0 : ($y > 40 ? 1.0 : 1.0 - exp(-$y) * (1.0 + $y + 0.5 * $y * $y))}]
        set s [expr {$direction > 0 ? $rising : 1.0 - $rising}]
        lappend response [expr {$s * (1.0 + $a * abs($s - $z))}]
        set z [expr {$z + ($s - $z) * $decay}]
    }
    return $response
}

# 20, 50 and 80% times, peak and overshoot area of a normalised edge
proc ldd::model::edge_marks {values from step direction} {
    if {$direction > 0} {
        set t20 [list_crossing $values 0.2 $from $step 1]
        set t50 [list_crossing $values 0.5 $from $step 1]
        set t80 [list_crossing $values 0.8 $from $step 1]
    } else {
        set t20 [list_crossing $values 0.8 $from $step -1]
        set t50 [list_crossing $values 0.5 $from $step -1]
        set t80 [list_crossing $values 0.2 $from $step -1]
    }
    set peak 0.0
    set area 0.0
    set time $from
    foreach value $values {
        if {$time > $t50 && $value > 1.0} {
            set peak [expr {max($peak, $value - 1.0)}]
            set area [expr {$area + ($value - 1.0) * $step}]
        }
        set time [expr {$time + $step}]
    }
    return [dict create t20 $t20 t50 $t50 t80 $t80 span [expr {$t80 - $t20}] peak $peak area $area]
}

# switch edges from the on-side stack current: the tail's charge from the
# rising edge's overshoot, then each edge's time constant and its delay
# from the data edge to half height
proc ldd::model::switch_edges {cascode rise fall high low} {
    variable poles_20_80
    set step 0.5e-12
    set swing [expr {$high - $low}]
    set marks [dict create]
    foreach {name boundary direction} [list rise $rise 1 fall $fall -1] {
        set values [lmap value [grid $cascode [expr {$boundary - 300e-12}] [expr {$boundary + 1000e-12}] $step] {
            expr {($value - $low) / $swing}
        }]
        dict set marks $name [edge_marks $values [expr {$boundary - 300e-12}] $step $direction]
    }
    set rise_marks [dict get $marks rise]
    set fall_marks [dict get $marks fall]

    set tau_rise [expr {[dict get $rise_marks span] / $poles_20_80}]
    set tau_fall [expr {[dict get $fall_marks span] / $poles_20_80}]
    set a 0.0
    set tau_tail 100e-12
    for {set pass 0} {$pass < 3} {incr pass} {
        # tail charge: area and peak of the rising overshoot
        set best ""
        if {[dict get $rise_marks area] > 0} {
            for {set candidate 10e-12} {$candidate <= 400e-12} {set candidate [expr {$candidate + 5e-12}]} {
                set unit [edge_marks [edge_response 1 $tau_rise 1.0 $candidate $step] -300e-12 $step 1]
                if {[dict get $unit area] <= 0} continue
                set scale [expr {[dict get $rise_marks area] / [dict get $unit area]}]
                set trial [edge_marks [edge_response 1 $tau_rise $scale $candidate $step] -300e-12 $step 1]
                set error [expr {abs([dict get $trial peak] - [dict get $rise_marks peak])}]
                if {$best eq "" || $error < [lindex $best 0]} {
                    set best [list $error $scale $candidate]
                }
            }
        }
        if {$best ne ""} {lassign $best -> a tau_tail}

        # time constants that give the measured 20-80% times
        set model_rise [edge_marks [edge_response 1 $tau_rise $a $tau_tail $step] -300e-12 $step 1]
        set model_fall [edge_marks [edge_response -1 $tau_fall $a $tau_tail $step] -300e-12 $step -1]
        set tau_rise [expr {$tau_rise * [dict get $rise_marks span] / [dict get $model_rise span]}]
        set tau_fall [expr {$tau_fall * [dict get $fall_marks span] / [dict get $model_fall span]}]
    }
    set model_rise [edge_marks [edge_response 1 $tau_rise $a $tau_tail $step] -300e-12 $step 1]
    set model_fall [edge_marks [edge_response -1 $tau_fall $a $tau_tail $step] -300e-12 $step -1]
    return [dict create TAU_RISE $tau_rise TAU_FALL $tau_fall A_TAIL $a TAU_TAIL $tau_tail \
        DELAY_RISE [expr {[dict get $rise_marks t50] - $rise - [dict get $model_rise t50]}] \
        DELAY_FALL [expr {[dict get $fall_marks t50] - $fall - [dict get $model_fall t50]}] \
        overshoot [dict get $rise_marks peak] model_overshoot [dict get $model_rise peak]]
}

# pulse current of the pairs, from the coupler node's KCL; its change from
# the settled current, signed so that positive lifts the node
proc ldd::model::pulse_edge {waves boundary vdd network} {
    variable poles_20_80
    set step 1e-12
    set from [expr {$boundary - 300e-12}]
    set to [expr {$boundary + 800e-12}]
    set load [grid [dict get $waves load] $from $to $step]
    set pad [grid [dict get $waves pad] $from $to $step]
    set r_load [dict get $network R_LOAD]
    set c_load [dict get $network C_LOAD]
    set c_coupler [dict get $network C_COUPLER]
    set currents {}
    for {set k 3} {$k < [llength $load] - 3} {incr k} {
        set v [lindex $load $k]
        set dv_load [expr {([lindex $load $k+3] - [lindex $load $k-3]) / (6 * $step)}]
        set dv_pad [expr {([lindex $pad $k+3] - [lindex $pad $k-3]) / (6 * $step)}]
        lappend currents [expr {($vdd - $v) / $r_load + $c_coupler * ($dv_pad - $dv_load) - $c_load * $dv_load}]
    }
    set start [expr {$from + 3 * $step}]

    # settled current ahead of the edge
    set settled 0.0
    set count 0
    foreach current [lrange $currents 0 200] {
        set settled [expr {$settled + $current}]
        incr count
    }
    set settled [expr {$settled / $count}]
    set lift [lmap current $currents {expr {$settled - $current}}]

    set peak 0.0
    foreach value $lift {
        if {abs($value) > abs($peak)} {set peak $value}
    }
    if {abs($peak) < 0.2e-3} {error "no pulse current at the edge near $boundary (peak [format %.3g $peak] A)"}
    set sign [expr {$peak > 0 ? 1 : -1}]
    set magnitude [lmap value $lift {expr {$sign * $value / abs($peak)}}]
    set t20 [list_crossing $magnitude 0.2 $start $step 1]
    set t50 [list_crossing $magnitude 0.5 $start $step 1]
    set t80 [list_crossing $magnitude 0.8 $start $step 1]
    set after [expr {int(($t80 - $start) / $step)}]
    set t50_end [list_crossing [lrange $magnitude $after end] 0.5 [expr {$start + $after * $step}] $step -1]
    return [dict create sign $sign amplitude [expr {abs($peak)}] settled $settled \
        start [expr {$t50 - $boundary}] width [expr {$t50_end - $t50}] \
        tau [expr {($t80 - $t20) / $poles_20_80}]]
}

# model parameters as the bench's parameter list
proc ldd::model::write_parameters {path parameters} {
    set handle [open $path w]
    set lines {}
    dict for {name value} $parameters {
        lappend lines [format "    .%s(%.6e)" $name $value]
    }
    puts $handle [join $lines ",\n"]
    close $handle
}

# verilates the model with the parameters in folder; returns its cpu time
proc ldd::model::build {root folder name parameters} {
    variable sources
    set work [file join $folder $name]
    file mkdir $work
    write_parameters [file join $work model_parameters.svh] $parameters
    set files [lmap source $sources {file join $root $source}]
    set command "cd [list $work] && { TIMEFORMAT='%U %S'; time verilator --binary -O3 --build-jobs 1 -Wno-fatal -Wno-lint\
        --Mdir obj -I. --top-module ldd_model_tb [join $files] -o model > build.log 2>&1; } 2> build.cpu"
    if {[catch {exec bash -c $command} message] || ![file executable [file join $work obj model]]} {
        error "verilator failed for $name: $message\n[string range [read_text [file join $work build.log]] end-2000 end]"
    }
    lassign [read_text [file join $work build.cpu]] user system
    return [expr {$user + $system}]
}

# one run of a built model; returns {cpu printed-values}
proc ldd::model::run {folder name bits arguments} {
    set work [file join $folder $name]
    set handle [open [file join $work bits.txt] w]
    puts $handle [join $bits \n]
    close $handle
    set command "cd [list $work] && { TIMEFORMAT='%U %S'; time ./obj/model +bits=bits.txt [join $arguments] > run.log 2>&1; } 2> run.cpu"
    if {[catch {exec bash -c $command} message]} {
        error "model run $name failed: $message\n[string range [read_text [file join $work run.log]] end-2000 end]"
    }
    set printed [dict create]
    foreach line [split [read_text [file join $work run.log]] \n] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set printed $key $value
        }
    }
    lassign [read_text [file join $work run.cpu]] user system
    return [list [expr {$user + $system}] $printed]
}

# time of the laser current's mid-level crossing after each edge
proc ldd::model::laser_crossings {wave rise fall low high} {
    set middle [expr {0.5 * ($low + $high)}]
    return [list [ldd::measure::first_crossing $wave $middle $rise 1] \
        [ldd::measure::first_crossing $wave $middle $fall -1]]
}

# slow settling from the laser current after the long runs: the
# transistors' laser current less the model's without it, in two windows
# after each edge, as k exp(-t/tau) of the modulation
proc ldd::model::slow_settling {transistor model boundaries swing} {
    lassign {1.0e-9 2.5e-9 4.5e-9 7.0e-9} early_from early_to late_from late_to
    set sums {0.0 0.0}
    foreach {boundary direction} $boundaries {
        foreach {from to} [list $early_from $early_to $late_from $late_to] index {0 1} {
            set sum 0.0
            set count 0
            for {set t [expr {$boundary + $from}]} {$t <= $boundary + $to} {set t [expr {$t + 10e-12}]} {
                set difference [expr {[ldd::measure::value_at $transistor $t] - [ldd::measure::value_at $model $t]}]
                set sum [expr {$sum - $direction * $difference / $swing}]
                incr count
            }
            lset sums $index [expr {[lindex $sums $index] + $sum / $count / 2.0}]
        }
    }
    lassign $sums early late
    set early_time [expr {0.5 * ($early_from + $early_to)}]
    set late_time [expr {0.5 * ($late_from + $late_to)}]
    # under 0.2% of the modulation, or not decaying, is no settling of its own
    if {abs($early) < 0.002 || $early * $late <= 0 || abs($late) >= abs($early)} {
        return [dict create K_SLOW 0.0 TAU_SLOW 1e-9 early $early late $late]
    }
    set tau [expr {($late_time - $early_time) / log($early / $late)}]
    return [dict create K_SLOW [expr {$early * exp($early_time / $tau)}] TAU_SLOW $tau early $early late $late]
}
