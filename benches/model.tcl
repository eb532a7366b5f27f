# the real-number model at this corner: its parameters from runs of the
# blocks on transistors, then prbs15 and prbs7 in the model, and prbs7 on
# transistors at the same codes for the jitter gap
set root [pwd]
foreach file {prbs.tcl measure.tcl timing.tcl bench.tcl stimulus.tcl model.tcl} {
    source [file join $root tcl $file]
}

lassign [ldd::bench::signoff_run model] corner folder header process
lassign [ldd::bench::codes_for [file join $root benches pe_codes.csv] $process] dly pea
set codes [dict create modcode 31 dlycode $dly peacode $pea pe_off 0 force_en 0 force_val 0 rep_en 0]
set start $ldd::timing::start
set ui $ldd::timing::ui
set probes [file join $root benches probes.sp]

proc write_file {folder name text} {
    set path [file join $folder $name]
    set handle [open $path w]
    puts -nonewline $handle $text
    close $handle
    return $path
}

if {[catch {
    # prbs7 on transistors at the same codes, in its own folder beside the
    # block runs
    set transistors [ldd::bench::start_pattern $root [file join $folder transistors] $corner $header $codes prbs7]

    set corner_values [ldd::model::corner_values $::env(SIGNOFF_HEADER)]
    set vdd [dict get $corner_values vdd]
    set laser [ldd::model::laser_values [file join $root benches laser.sp]]
    set cpu 0.0

    # step after long runs, at the corner's codes
    set bits $ldd::model::step_bits
    set rise [expr {$start + $ldd::model::rise_index * $ui}]
    set fall [expr {$start + $ldd::model::fall_index * $ui}]
    set stop [expr {$start + ([llength $bits] + 1) * $ui}]
    set data [write_file $folder step_data.sp [ldd::stimulus::data_sources $bits $start $ui $ldd::timing::edge]]
    set deck [write_file $folder step.sp [ldd::bench::deck $root "step at $corner" $header $codes \
        [list $data $probes] [ldd::model::step_control $stop]]]
    set cpu [expr {$cpu + [ldd::bench::run $folder $deck step.txt]}]
    set waves [ldd::model::step_waves [file join $folder step.txt]]

    # stack compliance, data held on
    set data [write_file $folder stack_data.sp \
        "[ldd::stimulus::data_sources {1 1} $start $ui $ldd::timing::edge]vpad_pull OUTP 0 pwl(0 1.8 3n 1.8 39n 0)\n"]
    set deck [write_file $folder stack.sp [ldd::bench::deck $root "stack at $corner" $header $codes \
        [list $data $probes] [ldd::model::stack_control]]]
    set cpu [expr {$cpu + [ldd::bench::run $folder $deck stack.txt]}]
    set stack [ldd::model::compliance [file join $folder stack.txt]]

    # settled levels with the laser current high
    set settled_high [expr {$fall - 0.5 * $ui}]
    set settled_low [expr {$rise - 0.5 * $ui}]
    set levels [dict create]
    foreach name {gp gn vbn dp dn ddp ddn outn pad} {
        dict set levels $name [format %.6g [ldd::measure::value_at [dict get $waves $name] $settled_high]]
    }
    dict set levels itail [format %.6g [expr {[ldd::measure::value_at [dict get $waves cascode] $settled_high]
        + [ldd::measure::value_at [dict get $waves cascode_n] $settled_high]}]]

    # core alone at those levels, with the kit's passives of the core
    set parts [list \
        x_cap_coupler [ldd::model::instance [file join $root spice ldd_core.sp] xcouplerp 2] \
        x_cap_snub [ldd::model::instance [file join $root spice ldd_core.sp] xsnubcp 2] \
        x_res_snub [ldd::model::instance [file join $root spice ldd_core.sp] xsnubrp 2] \
        x_res_load [ldd::model::instance [file join $root build xschem ldd_pulse.spice] XR1 2]]
    set deck [write_file $folder core.sp [ldd::model::core_deck "core at $corner" $header $levels $codes $parts]]
    set cpu [expr {$cpu + [ldd::bench::run $folder $deck {}]}]
    set network [ldd::model::network [ldd::model::echoed [file join $folder core.log] \
        {c_total c_x_cap_coupler c_x_cap_snub r_x_res_snub r_x_res_load h_real h_imag y_real y_imag}]]

    # levels, and the switch and pulse currents after each edge as tables
    set imon [dict get $waves imon]
    set cascode [dict get $waves cascode]
    set high [ldd::measure::value_at $cascode $settled_high]
    set low [ldd::measure::value_at $cascode $settled_low]
    set laser_high [expr {1e-3 * [ldd::measure::value_at $imon $settled_high]}]
    set laser_low [expr {1e-3 * [ldd::measure::value_at $imon $settled_low]}]
    set pad_high [ldd::measure::value_at [dict get $waves pad] $settled_high]
    set pad [dict get $waves pad]
    set switch_rise [ldd::model::switch_table $cascode $pad $rise $high $low $stack $pad_high 1]
    set switch_fall [ldd::model::switch_table $cascode $pad $fall $high $low $stack $pad_high -1]
    set pulse_rise [ldd::model::pulse_table $waves $rise $vdd $network]
    set pulse_fall [ldd::model::pulse_table $waves $fall $vdd $network]
    set tables [file join $folder edges.txt]
    ldd::model::write_tables $tables [list $switch_rise $switch_fall $pulse_rise $pulse_fall]

    # what the tables hold, for the record
    set table_from $ldd::model::table_from
    set marks ""
    catch {
        set marks [list [ldd::model::edge_marks $switch_rise $table_from 1e-12 1] \
            [ldd::model::edge_marks $switch_fall $table_from 1e-12 -1] \
            [ldd::model::pulse_marks $pulse_rise] [ldd::model::pulse_marks $pulse_fall]]
    } marks_fault

    set parameters [dict create \
        I_DAC [expr {($laser_high - $laser_low) / [ldd::model::compliance_at $stack $pad_high]}] \
        I_OFF [expr {$laser_low - [dict get $laser I_BIAS]}] \
        V_STACK [dict get $stack V_STACK] V_KNEE [dict get $stack V_KNEE] \
        K_SLOW 0.0 TAU_SLOW 1e-9]
    foreach name {C_OUT C_LOSS R_LOSS R_SNUB C_SNUB C_COUPLER R_LOAD C_LOAD} {
        dict set parameters $name [dict get $network $name]
    }
    dict set parameters VDD $vdd
    dict set parameters VLD [dict get $corner_values vld]
    dict set parameters TEMP [dict get $corner_values temp]
    set parameters [dict merge $parameters $laser]

    # slow settling: the model without it against the transistors' step;
    # the runs after the fit give it on the command line to the same build
    set build_cpu [ldd::model::build $root $folder model $parameters $tables]
    set timing [list +start=[expr {round($start * 1e12)}] +ui=[expr {round($ui * 1e12)}]]
    lassign [ldd::model::run $folder model $bits [concat $timing +k_slow=0 +wave=step_wave.txt]] fit_cpu
    set fit_wave [ldd::measure::read_wave [file join $folder model step_wave.txt]]
    set slow [ldd::model::slow_settling $imon $fit_wave [list $rise 1 $fall -1] [expr {1e3 * ($laser_high - $laser_low)}]]
    dict set parameters K_SLOW [dict get $slow K_SLOW]
    dict set parameters TAU_SLOW [dict get $slow TAU_SLOW]
    lappend timing +k_slow=[dict get $slow K_SLOW] +tau_slow=[dict get $slow TAU_SLOW]

    # prbs15 eye and prbs7 jitter in the model
    set lead $ldd::timing::lead
    set prbs15 [ldd::prbs::framed [ldd::prbs::prbs15] $lead $ldd::timing::trail]
    lassign [ldd::model::run $folder model $prbs15 [concat $timing +judge_from=$lead \
        +judge_count=[expr {[llength $prbs15] - $lead - $ldd::timing::trail}] +density=eye15.txt]] eye15_cpu eye15
    lassign [ldd::bench::pattern_bits prbs7] prbs7 lead7 count7
    lassign [ldd::model::run $folder model $prbs7 [concat $timing +wave=die.txt]] prbs7_cpu
    set model7 [ldd::measure::pattern [ldd::measure::read_wave [file join $folder model die.txt]] \
        $prbs7 $start $ui $lead7 $count7]

    lassign [ldd::bench::finish_pattern $transistors] transistor_cpu transistor7
} message]} {
    if {[info exists transistors]} {
        ldd::bench::stop_pattern $transistors
    }
    puts stderr "model: $message"
    exit 1
}

puts [format "model at %s: %.0f s of cpu in block runs, %.0f s building the model, %.1f s for prbs15, %.0f s for prbs7 on transistors" \
    $corner $cpu $build_cpu $eye15_cpu $transistor_cpu]
if {$marks eq ""} {
    puts "edge tables hold no clean edge to describe: $marks_fault"
} else {
    lassign $marks marks_rise marks_fall lift_rise lift_fall
    puts [format "switch current: half height %.1f ps after a rising data edge and %.1f ps after a falling one, 20-80%% in %.1f and %.1f ps, overshoot %.1f%% on the rise" \
        [expr {1e12 * [dict get $marks_rise t50]}] [expr {1e12 * [dict get $marks_fall t50]}] \
        [expr {1e12 * [dict get $marks_rise span]}] [expr {1e12 * [dict get $marks_fall span]}] [expr {100 * [dict get $marks_rise peak]}]]
    foreach {name lift} [list rise $lift_rise fall $lift_fall] {
        puts [format "pulse after a %s: %.2f mA, %s the coupler node, from %.1f ps for %.1f ps" $name \
            [expr {1e3 * [dict get $lift amplitude]}] [expr {[dict get $lift sign] > 0 ? "lifting" : ([dict get $lift sign] < 0 ? "lowering" : "not moving")}] \
            [expr {1e12 * [dict get $lift start]}] [expr {1e12 * [dict get $lift width]}]]
    }
}
puts [format "output: %.0f fF at 10 MHz, %.0f fF and %.3f mS at 2 GHz" [expr {1e15 * [dict get $network c_low]}] \
    [expr {1e15 * [dict get $network c_2g]}] [expr {1e3 * [dict get $network g_2g]}]]
puts [format "stack: half current at %.3f V, 95%% at %.3f V; kit load resistor %.1f ohm; slow settling %.4f then %.4f of the modulation" \
    [dict get $stack v50] [dict get $stack v95] [dict get $network r_load_kit] [dict get $slow early] [dict get $slow late]]
dict for {name value} $parameters {
    puts [format "param_%s = %.5g" [string tolower $name] $value]
}
foreach key {eye_ma eye_pct eye_phase_ps high_ma low_ma} {
    if {![dict exists $eye15 $key]} {
        puts stderr "model: the prbs15 run printed no $key"
        exit 1
    }
}
puts [format "eye15_pct = %.4g" [dict get $eye15 eye_pct]]
puts [format "eye15_ma = %.4g" [dict get $eye15 eye_ma]]
puts [format "eye15_cpu_s = %.3g" $eye15_cpu]
puts [format "dj_ps = %.4g" [dict get $model7 dj_ps]]
puts [format "dj_transistor_ps = %.4g" [dict get $transistor7 dj_ps]]
puts [format "dj_gap_ps = %.4g" [expr {abs([dict get $model7 dj_ps] - [dict get $transistor7 dj_ps])}]]
foreach name {rise_ps fall_ps} {
    if {[dict get $model7 $name] ne "" && [dict get $transistor7 $name] ne ""} {
        puts [format "%s = %.4g" $name [dict get $model7 $name]]
        puts [format "%s_transistor = %.4g" [string range $name 0 end-3] [dict get $transistor7 $name]]
    }
}
puts [format "bit_errors = %d" [dict get $model7 bit_errors]]
puts "dly_code = $dly"
puts "pea_code = $pea"
