namespace eval ldd::model {
    # step pattern: a long run each way, longer than the 15 of prbs15
    variable step_bits [concat [lrepeat 8 0] [lrepeat 20 1] [lrepeat 21 0]]
    variable rise_index 8
    variable fall_index 28

    # edge tables run from 300 ps ahead of a data edge to 4 ns after it, so
    # that a slow edge still settles inside them
    variable table_from -300e-12
    variable window 4e-9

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
    lappend lines "ac lin 1 2g 2g"
    lappend lines "let y_real = -real(i(voutp))" "let y_imag = -imag(i(voutp))"
    lappend lines {echo "y_real = $&y_real"} {echo "y_imag = $&y_imag"}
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
# transfer at 1 GHz, with the coupler's own capacitance; then the rest of
# the output's admittance, the whole of it at 10 MHz and its real and
# imaginary parts at 2 GHz, as a capacitance beside a series RC that holds
# what the capacitance loses at 2 GHz
proc ldd::model::network {values} {
    set c_coupler [dict get $values c_x_cap_coupler]
    set c_snub [dict get $values c_x_cap_snub]
    set r_snub [dict get $values r_x_res_snub]
    set c_low [expr {[dict get $values c_total] - $c_coupler - $c_snub}]

    set omega [expr {2 * acos(-1) * 1e9}]
    set hr [dict get $values h_real]
    set hi [dict get $values h_imag]
    set magnitude [expr {$hr * $hr + $hi * $hi}]
    set one_minus_real [expr {1 - $hr}]
    set one_minus_imag [expr {-$hi}]
    set quotient_real [expr {($one_minus_real * $hr + $one_minus_imag * $hi) / $magnitude}]
    set quotient_imag [expr {($one_minus_imag * $hr - $one_minus_real * $hi) / $magnitude}]
    set conductance [expr {-$omega * $c_coupler * $quotient_imag}]
    set c_load [expr {$c_coupler * $quotient_real}]
    if {$c_low <= 0 || $conductance <= 0 || $c_load <= 0} {
        error "output network does not fit: c_out $c_low, load conductance $conductance, c_load $c_load"
    }
    set r_load [expr {1.0 / $conductance}]

    # residual admittance at 2 GHz, snubber and coupler branch taken out
    set omega [expr {2 * acos(-1) * 2e9}]
    set snub [admittance_series $r_snub 0.0 $c_snub $omega]
    set load [admittance_parallel $r_load $c_load $omega]
    set coupler [admittance_series_load $c_coupler $load $omega]
    set g_rest [expr {[dict get $values y_real] - [lindex $snub 0] - [lindex $coupler 0]}]
    set c_rest [expr {([dict get $values y_imag] - [lindex $snub 1] - [lindex $coupler 1]) / $omega}]
    set lost [expr {$c_low - $c_rest}]
    if {$lost <= 0 || $g_rest <= 0} {
        set c_loss 0.0
        set r_loss 1e3
    } else {
        set u [expr {($omega * $lost / $g_rest) ** 2}]
        set c_loss [expr {$lost * (1 + $u) / $u}]
        set r_loss [expr {sqrt($u) / ($omega * $c_loss)}]
    }
    return [dict create C_OUT [expr {$c_low - $c_loss}] C_LOSS $c_loss R_LOSS $r_loss \
        C_SNUB $c_snub C_COUPLER $c_coupler R_SNUB $r_snub R_LOAD $r_load C_LOAD $c_load \
        r_load_kit [dict get $values r_x_res_load] c_low $c_low c_2g $c_rest g_2g $g_rest]
}

# admittance {real imag} of r in series with c (and l, here none)
proc ldd::model::admittance_series {r l c omega} {
    set x [expr {$omega * $l - 1.0 / ($omega * $c)}]
    set d [expr {$r * $r + $x * $x}]
    return [list [expr {$r / $d}] [expr {-$x / $d}]]
}

proc ldd::model::admittance_parallel {r c omega} {
    return [list [expr {1.0 / $r}] [expr {$omega * $c}]]
}

# a capacitor in series with a load given as an admittance {real imag}
proc ldd::model::admittance_series_load {c load omega} {
    lassign $load g b
    set d [expr {$g * $g + $b * $b}]
    set z_real [expr {$g / $d}]
    set z_imag [expr {-$b / $d - 1.0 / ($omega * $c)}]
    set e [expr {$z_real * $z_real + $z_imag * $z_imag}]
    return [list [expr {$z_real / $e}] [expr {-$z_imag / $e}]]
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

# 20, 50 and 80% times of a normalised edge, and the peak and area of its
# overshoot in the nanosecond after half height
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
        if {$time > $t50 && $time < $t50 + 1e-9 && $value > 1.0} {
            set peak [expr {max($peak, $value - 1.0)}]
            set area [expr {$area + ($value - 1.0) * $step}]
        }
        set time [expr {$time + $step}]
    }
    return [dict create t20 $t20 t50 $t50 t80 $t80 span [expr {$t80 - $t20}] peak $peak area $area]
}

# the last 300 ps of a table blended into its final value, so that an edge
# folded into the model's base leaves no step
proc ldd::model::settle_end {values final} {
    set count [llength $values]
    set blend 300
    for {set k [expr {$count - $blend}]} {$k < $count} {incr k} {
        set weight [expr {double($k - ($count - $blend)) / ($blend - 1)}]
        lset values $k [expr {(1 - $weight) * [lindex $values $k] + $weight * $final}]
    }
    return $values
}

# on-side stack current after a data edge on the table grid, as a share of
# the modulation, with the stack's compliance at the transistors' own pad
# taken out so that the model applies it at its own pad
proc ldd::model::switch_table {cascode pad boundary high low stack pad_high direction} {
    variable table_from
    variable window
    set step 1e-12
    set held [compliance_at $stack $pad_high]
    set swing [expr {$high - $low}]
    set values {}
    foreach current [grid $cascode [expr {$boundary + $table_from}] [expr {$boundary + $window}] $step] \
            v [grid $pad [expr {$boundary + $table_from}] [expr {$boundary + $window}] $step] {
        lappend values [expr {($current - $low) / $swing * $held / [compliance_at $stack $v]}]
    }
    return [settle_end $values [expr {$direction > 0 ? 1.0 : 0.0}]]
}

proc ldd::model::compliance_at {stack v} {
    set margin [expr {$v - [dict get $stack V_STACK]}]
    if {$margin <= 0} {return 0.05}
    return [expr {max(0.05, 1.0 - exp(-$margin / [dict get $stack V_KNEE]))}]
}

# pulse pairs' current after a data edge on the table grid, from the
# coupler node's KCL, as its change from the settled current, positive where
# it lifts the node
proc ldd::model::pulse_table {waves boundary vdd network} {
    variable table_from
    variable window
    set step 1e-12
    set from [expr {$boundary + $table_from - 3 * $step}]
    set to [expr {$boundary + $window + 3 * $step}]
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
    set settled 0.0
    foreach current [lrange $currents 0 199] {
        set settled [expr {$settled + $current / 200.0}]
    }
    return [settle_end [lmap current $currents {expr {$settled - $current}}] 0.0]
}

# start, width, amplitude and sign of a pulse table; none under 0.2 mA
proc ldd::model::pulse_marks {lift} {
    variable table_from
    set step 1e-12
    set peak 0.0
    foreach value $lift {
        if {abs($value) > abs($peak)} {set peak $value}
    }
    if {abs($peak) < 0.2e-3} {
        return [dict create sign 0 amplitude [expr {abs($peak)}] start 0 width 0]
    }
    set sign [expr {$peak > 0 ? 1 : -1}]
    set magnitude [lmap value $lift {expr {$sign * $value / abs($peak)}}]
    set t50 [list_crossing $magnitude 0.5 $table_from $step 1]
    set t80 [list_crossing $magnitude 0.8 $table_from $step 1]
    set after [expr {int(($t80 - $table_from) / $step)}]
    set t50_end [list_crossing [lrange $magnitude $after end] 0.5 [expr {$table_from + $after * $step}] $step -1]
    return [dict create sign $sign amplitude [expr {abs($peak)}] start $t50 width [expr {$t50_end - $t50}]]
}

# the model's edge tables: time from the data edge, then the switch share
# after a rising and a falling edge and the pulse current after each
proc ldd::model::write_tables {path columns} {
    variable table_from
    set handle [open $path w]
    set count [llength [lindex $columns 0]]
    for {set k 0} {$k < $count} {incr k} {
        set line [format %.1f [expr {1e12 * $table_from + $k}]]
        foreach column $columns {
            append line " " [format %.6e [lindex $column $k]]
        }
        puts $handle $line
    }
    close $handle
    return $count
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

# verilates the model with the parameters in folder, beside a copy of its
# edge tables; returns its cpu time
proc ldd::model::build {root folder name parameters tables} {
    variable sources
    set work [file join $folder $name]
    file mkdir $work
    write_parameters [file join $work model_parameters.svh] $parameters
    file copy -force $tables [file join $work edges.txt]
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
