# datasheet plots: each reruns its simulations with signoff sim on
# benches/datasheet.toml, keeps its data in build/plots/PLOT and draws
# doc/PLOT.png with gnuplot
# usage: tclsh tools/datasheet.tcl PLOT
set root [file dirname [file dirname [file normalize [info script]]]]
foreach file {prbs.tcl measure.tcl timing.tcl eye.tcl} {
    source [file join $root tcl $file]
}
cd $root

set plots {eyes modulation delay overshoot replica power}
set corners {tt ss_hot ss_cold ff_cold ff_hot}
set colours {tt #1f4e9a ss_hot #c0392b ss_cold #7d3c98 ff_cold #148f77 ff_hot #b9770e}

# at most three ngspice runs at once, since the machine is shared
set cores 3

proc codes {first last} {
    set codes {}
    for {set code $first} {$code <= $last} {incr code} {
        lappend codes $code
    }
    return $codes
}

# make target and commit of a plot's run; the plots' own pictures are left
# out of the check for changes, since make plots rewrites them one by one
proc run_name {plot} {
    global root plots
    set commit [string trim [exec git -C $root rev-parse --short HEAD]]
    set pictures [lmap name $plots {string cat :!doc/$name.png}]
    if {[string trim [exec git -C $root status --porcelain -- . {*}$pictures]] ne ""} {
        append commit " + uncommitted changes"
    }
    return "make plot-$plot on $commit"
}

# signoff sim runs side by side, each as {bench cores arguments}; returns
# the folder of each bench's points, or fails with the log of a failed run
proc simulate {plot runs} {
    global root
    set folder [file join $root build plots $plot]
    file mkdir $folder
    set channels {}
    foreach run $runs {
        lassign $run bench cores arguments
        set out [file join $folder $bench]
        file delete -force $out $out.log
        set command [list signoff sim benches/datasheet.toml $bench --samples 0 -j $cores --out $out {*}$arguments]
        puts [join $command]
        lappend channels $bench [open |[concat $command [list >& $out.log]] w]
    }

    # every run is waited for, so that none outlives a failed one
    set failures {}
    foreach {bench channel} $channels {
        if {[catch {close $channel} message]} {
            set log [file join $folder $bench.log]
            set handle [open $log r]
            set text [read $handle]
            close $handle
            lappend failures "signoff sim of $bench failed ($message); see $log\n[string range $text end-3000 end]"
        }
    }
    if {[llength $failures]} {
        error [join $failures \n]
    }
    set folders [dict create]
    foreach run $runs {
        set bench [lindex $run 0]
        dict set folders $bench [file join $folder $bench spec $bench]
    }
    return $folders
}

# figures that one point printed as "name = number", from the deck's or the
# command's log; a name printed more than once keeps every value
proc figures {folder corner args} {
    set point $corner
    foreach {name value} $args {
        append point _${name}_[format %.1f $value]
    }
    set found ""
    foreach log {run.log command.log} {
        if {[file exists [file join $folder $point $log]]} {
            set found [file join $folder $point $log]
        }
    }
    if {$found eq ""} {
        error "no log of point $point in $folder"
    }
    set handle [open $found r]
    set text [read $handle]
    close $handle
    set result [dict create path $found]
    foreach line [split $text \n] {
        if {[regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] && [string is double -strict $value]} {
            dict lappend result $name $value
        }
    }
    return $result
}

proc figure {run name} {
    if {![dict exists $run $name]} {
        error "[dict get $run path] has no figure $name"
    }
    set values [dict get $run $name]
    if {[llength $values] != 1} {
        error "[dict get $run path] prints $name [llength $values] times"
    }
    return [lindex $values 0]
}

# a gnuplot string, with a run's name as a second line where given
proc quoted {text {caption ""}} {
    set escape {\\ \\\\ \" \\\" \n \\n}
    set text [string map $escape $text]
    if {$caption ne ""} {
        append text "\\n" [string map $escape $caption]
    }
    return "\"$text\""
}

proc write_table {path header rows} {
    set handle [open $path w]
    puts $handle "# $header"
    foreach row $rows {
        puts $handle [join $row " "]
    }
    close $handle
}

# draws a plot's picture in its build folder and then copies it to doc, so
# that a failed drawing leaves the picture in doc as it was
proc draw {plot size lines} {
    global root
    set folder [file join $root build plots $plot]
    set png [file join $folder $plot.png]
    set script [file join $folder $plot.gp]
    file delete $png
    set handle [open $script w]
    puts $handle "set terminal pngcairo size $size font ',9' noenhanced"
    puts $handle "set output '$png'"
    puts $handle [join $lines \n]
    close $handle
    exec gnuplot $script
    if {![file exists $png] || [file size $png] == 0} {
        error "gnuplot drew no picture from $script"
    }
    file copy -force $png [file join $root doc $plot.png]
    puts "drawn doc/$plot.png"
}

proc colour {corner} {
    return [dict get $::colours $corner]
}

proc plot_eyes {} {
    global corners cores
    set name [run_name eyes]
    set folder [dict get [simulate eyes [list [list eye $cores [list --corner [join $corners ,]]]]] eye]
    set lowest ""
    set highest ""
    set panels {}
    foreach corner $corners {
        set run [figures $folder $corner]
        set wave [ldd::measure::read_wave [file join $folder $corner die.txt]]
        set result [ldd::eye::prbs7 $wave]
        set data [file join build plots eyes $corner.dat]
        lassign [ldd::eye::traces $wave $result $data] low high
        if {$lowest eq "" || $low < $lowest} {set lowest $low}
        if {$highest eq "" || $high > $highest} {set highest $high}
        set title [format "%s, DLY %d, PEA %d: dj %.1f ps" $corner [figure $run dly_code] [figure $run pea_code] \
            [dict get $result dj_ps]]
        if {[dict get $result rise_ps] ne ""} {
            append title [format ", rise %.0f ps, fall %.0f ps" [dict get $result rise_ps] [dict get $result fall_ps]]
        } else {
            append title ", no edge times"
        }
        if {[dict get $result bit_errors] > 0} {
            append title ", [dict get $result bit_errors] bit errors"
        }
        lappend panels $corner $data $title
        puts $title
    }

    set ui [expr {$ldd::timing::ui * 1e12}]
    set margin [expr {0.05 * ($highest - $lowest)}]
    set lines [list \
        "set multiplot layout 2,3 title [quoted {Laser-die current, PRBS7 at MOD 31 with each corner's DLY and PEA} $name]" \
        "set xrange \[[expr {-0.25 * $ui}]:[expr {1.25 * $ui}]\]" \
        "set yrange \[[expr {$lowest - $margin}]:[expr {$highest + $margin}]\]" \
        "set xlabel 'time in the bit (ps)'" \
        "set ylabel 'die current (mA)'" \
        "set grid"]
    foreach {corner data title} $panels {
        lappend lines "set title [quoted $title]" \
            "plot '$data' using 1:2 with lines lc rgb '[colour $corner]' notitle"
    }
    lappend lines "unset multiplot"
    draw eyes 1200,720 $lines
}

proc plot_modulation {} {
    global corners cores
    set name [run_name modulation]
    set codes [codes 0 31]
    set folder [dict get [simulate modulation [list [list levels $cores \
        [list --corner [join $corners ,] --at modcode=[join $codes ,]]]]] levels]
    set rows {}
    foreach code $codes {
        set row [list $code]
        foreach corner $corners {
            lappend row [figure [figures $folder $corner modcode $code] imod_ma]
        }
        lappend rows $row
    }
    set data [file join build plots modulation modulation.dat]
    write_table $data "MOD, then laser-die high less low (mA) at [join $corners {, }]" $rows

    set lines [list \
        "set title [quoted {Modulation current, settled laser-die high less low} $name]" \
        "set xlabel 'MOD'" \
        "set ylabel 'modulation (mApp)'" \
        "set xrange \[0:31\]" \
        "set xtics 0,4" \
        "set grid" \
        "set key left top"]
    set plot {}
    set column 2
    foreach corner $corners {
        set top [lindex $rows end $column-1]
        lappend plot "'$data' using 1:$column with linespoints pt 7 ps 0.5 lc rgb '[colour $corner]' title [quoted [format {%s: %.2f mApp at MOD 31} $corner $top]]"
        puts [format "%s: %.3f mApp at MOD 31, %.3f at MOD 0" $corner $top [lindex $rows 0 $column-1]]
        incr column
    }
    lappend lines "plot [join $plot {, }]"
    draw modulation 720,480 $lines
}

# one bench at every corner; each corner's figures, and a row for each
# code 0 to 7 of the figure named by pattern at every corner
proc code_sweep {plot bench pattern} {
    global corners cores
    set folder [dict get [simulate $plot [list [list $bench $cores [list --corner [join $corners ,]]]]] $bench]
    set runs [dict create]
    foreach corner $corners {
        dict set runs $corner [figures $folder $corner]
    }
    set rows {}
    foreach code [codes 0 7] {
        set row [list $code]
        foreach corner $corners {
            lappend row [figure [dict get $runs $corner] [format $pattern $code]]
        }
        lappend rows $row
    }
    return [list $runs $rows]
}

proc plot_delay {} {
    global corners
    set name [run_name delay]
    lassign [code_sweep delay start start_dly%d_ps] runs rows
    set data [file join build plots delay delay.dat]
    write_table $data "DLY, then D's start after the data input (ps) at [join $corners {, }]" $rows

    set lines [list \
        "set title [quoted {Pulse start: D's crossing after the data input's, mean of both edges after long runs} $name]" \
        "set xlabel 'DLY'" \
        "set ylabel 'D after the data input (ps)'" \
        "set xrange \[0:7\]" \
        "set grid" \
        "set key left top"]
    set plot {}
    set column 2
    foreach corner $corners {
        set span [figure [dict get $runs $corner] start_span_ps]
        lappend plot "'$data' using 1:$column with linespoints pt 7 lc rgb '[colour $corner]' title [quoted [format {%s: span %.1f ps} $corner $span]]"
        puts [format "%s: %.1f to %.1f ps, span %.1f ps" $corner [lindex $rows 0 $column-1] [lindex $rows end $column-1] $span]
        incr column
    }
    lappend lines "plot [join $plot {, }]"
    draw delay 720,480 $lines
}

proc plot_overshoot {} {
    global corners
    set name [run_name overshoot]
    lassign [code_sweep overshoot amplitude overshoot_pea%d_pct] runs rows
    set data [file join build plots overshoot overshoot.dat]
    write_table $data "PEA, then worst overshoot of either edge (% of modulation) at [join $corners {, }]" $rows

    set lines [list \
        "set title [quoted {Overshoot, worst of one edge each way, at MOD 31 and each corner's DLY} $name]" \
        "set xlabel 'PEA'" \
        "set ylabel 'overshoot (% of modulation)'" \
        "set xrange \[-0.3:7.3\]" \
        "set grid" \
        "set key outside right top"]
    set plot {}
    set column 2
    foreach corner $corners {
        set run [dict get $runs $corner]
        set off [figure $run overshoot_off_pct]
        set dly [figure $run dly_code]
        lappend plot "'$data' using 1:$column with linespoints pt 7 lc rgb '[colour $corner]' title [quoted [format {%s, DLY %d} $corner $dly]]" \
            "$off with lines dt 2 lc rgb '[colour $corner]' notitle"
        puts [format "%s, DLY %d: %.2f%% at PEA 0, %.2f%% at PEA 7, %.2f%% with PE_OFF" $corner $dly \
            [lindex $rows 0 $column-1] [lindex $rows end $column-1] $off]
        incr column
    }
    lappend plot "NaN with lines dt 2 lc rgb 'black' title 'PE_OFF (dashed)'"
    lappend lines "plot [join $plot {, }]"
    draw overshoot 820,480 $lines
}

# the replica error as swing.sp takes it, at tt and at the corners that
# reach the lowest and the highest error of the five
proc plot_replica {} {
    global corners cores
    set name [run_name replica]
    set codes [codes 1 31]
    set folder [dict get [simulate replica [list [list levels $cores \
        [list --corner [join $corners ,] --at modcode=[join $codes ,] --at rep_en=1]]]] levels]
    set errors [dict create]
    foreach corner $corners {
        foreach code $codes {
            set run [figures $folder $corner modcode $code rep_en 1]
            set modulation [figure $run imod_ma]
            set replica [figure $run replica_ma]
            dict lappend errors $corner [expr {100.0 * (100.0 * $replica / $modulation - 1.0)}]
        }
    }
    set lowest ""
    set highest ""
    foreach corner $corners {
        set sorted [lsort -real [dict get $errors $corner]]
        puts [format "%s: %.2f to %.2f%%" $corner [lindex $sorted 0] [lindex $sorted end]]
        if {$lowest eq "" || [lindex $sorted 0] < [lindex $lowest 1]} {
            set lowest [list $corner [lindex $sorted 0]]
        }
        if {$highest eq "" || [lindex $sorted end] > [lindex $highest 1]} {
            set highest [list $corner [lindex $sorted end]]
        }
    }
    set shown [lsort -unique [list tt [lindex $lowest 0] [lindex $highest 0]]]
    set shown [lmap corner $corners {expr {$corner in $shown ? $corner : [continue]}}]

    set rows {}
    foreach code $codes index [codes 0 [expr {[llength $codes] - 1}]] {
        set row [list $code]
        foreach corner $shown {
            lappend row [format %.5g [lindex [dict get $errors $corner] $index]]
        }
        lappend rows $row
    }
    set data [file join build plots replica replica.dat]
    write_table $data "MOD, then ATEST current against one hundredth of the modulation (%) at [join $shown {, }]" $rows

    set lines [list \
        "set title [quoted {Replica error: ATEST current against one hundredth of the modulation, REP_EN high} $name]" \
        "set xlabel 'MOD'" \
        "set ylabel 'replica error (%)'" \
        "set xrange \[1:31\]" \
        "set xtics (1, 4, 8, 12, 16, 20, 24, 28, 31)" \
        "set grid" \
        "set key right bottom"]
    set plot {}
    set column 2
    foreach corner $shown {
        set words $corner
        if {$corner eq [lindex $lowest 0]} {
            append words [format ", lowest of the %d corners: %.2f%%" [llength $corners] [lindex $lowest 1]]
        }
        if {$corner eq [lindex $highest 0]} {
            append words [format ", highest of the %d corners: %.2f%%" [llength $corners] [lindex $highest 1]]
        }
        lappend plot "'$data' using 1:$column with linespoints pt 7 ps 0.5 lc rgb '[colour $corner]' title [quoted $words]"
        incr column
    }
    lappend lines "plot [join $plot {, }]"
    draw replica 720,480 $lines
}

# the short pattern at every fourth code and at 31, with the power bench's
# prbs7 at codes 31 and 0 beside it; the core power hardly moves with the
# code, so the sweep skips most codes to save time
proc plot_power {} {
    set name [run_name power]
    set codes [concat [lmap code [codes 0 7] {expr {4 * $code}}] 31]
    set folders [simulate power [list \
        [list power_short 2 [list --corner tt --at modcode=[join $codes ,]]] \
        [list power_prbs7 1 [list --corner tt]]]]
    set rows {}
    foreach code $codes {
        lappend rows [list $code [figure [figures [dict get $folders power_short] tt modcode $code] core_mw]]
    }
    set short [file join build plots power short.dat]
    write_table $short "MOD, then core power from VDD (mW) with the short pattern at tt" $rows
    set run [figures [dict get $folders power_prbs7] tt]
    set prbs7 [file join build plots power prbs7.dat]
    write_table $prbs7 "MOD, then core power from VDD (mW) with prbs7 at tt" \
        [list [list 0 [figure $run core_mod0_mw]] [list 31 [figure $run core_mw]]]
    set low_short [lindex $rows 0 1]
    set high_short [lindex $rows end 1]
    set low_prbs7 [figure $run core_mod0_mw]
    set high_prbs7 [figure $run core_mw]
    puts [format "short pattern: %.3f mW at MOD 0, %.3f mW at MOD 31" $low_short $high_short]
    puts [format "prbs7: %.3f mW at MOD 0, %.3f mW at MOD 31" $low_prbs7 $high_prbs7]

    # from zero, since the power hardly moves with the code
    set top [tcl::mathfunc::max {*}[lmap row $rows {lindex $row 1}] $low_prbs7 $high_prbs7]
    set lines [list \
        "set title [quoted "Core power from VDD at tt, DLY 7 and PEA 7, short pattern at MOD [join $codes {, }]" $name]" \
        "set xlabel 'MOD'" \
        "set ylabel 'core power (mW)'" \
        "set xrange \[-0.5:31.5\]" \
        "set yrange \[0:[expr {1.25 * $top}]\]" \
        "set xtics 0,4" \
        "set grid" \
        "set key right bottom" \
        "plot '$short' using 1:2 with linespoints pt 7 ps 0.5 lc rgb '[colour tt]' title [quoted [format {short pattern (ldd::prbs::short): %.2f mW at MOD 0, %.2f mW at MOD 31} $low_short $high_short]], \
'$prbs7' using 1:2 with points pt 6 ps 2 lw 2 lc rgb 'black' title [quoted [format {PRBS7 (power bench): %.2f mW at MOD 0, %.2f mW at MOD 31} $low_prbs7 $high_prbs7]]"]
    draw power 720,480 $lines
}

set plot [lindex $argv 0]
if {[llength $argv] != 1 || $plot ni $plots} {
    puts stderr "usage: tclsh tools/datasheet.tcl [join $plots |]"
    exit 1
}
if {[catch {plot_$plot} message]} {
    puts stderr "plot-$plot: $message"
    exit 1
}
