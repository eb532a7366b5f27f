# fingers with the same gate, bulk, model, finger size and pair of diffusion
# nets become one device with nf fingers; every other line is copied. The
# fingers of one device share all four nets only while the extraction is
# capacitance only. A transistor parameter other than w, l, ad, as, pd and
# ps stops the merge, since the merged line would drop it.
if {[llength $argv] != 2} {
    puts stderr "usage: merge_fingers.tcl EXTRACTED MERGED"
    exit 1
}
lassign $argv source target
set handle [open $source r]
set lines [split [read $handle] \n]
close $handle

# continuation lines joined
set joined {}
foreach line $lines {
    if {[string match +* $line] && [llength $joined]} {
        lset joined end "[lindex $joined end] [string range $line 1 end]"
    } else {
        lappend joined $line
    }
}

set order {}
set devices [dict create]
set output {}
set merged 0
foreach line $joined {
    set words [regexp -all -inline {\S+} $line]
    set model [lindex $words 5]
    if {![string match -nocase x* [lindex $words 0]] || ![regexp -nocase {^sky130_fd_pr__[np]fet_} $model]} {
        lappend output $line
        continue
    }
    lassign $words name drain gate source bulk
    set values [dict create ad 0 as 0 pd 0 ps 0]
    foreach word [lrange $words 6 end] {
        if {![regexp {^(\w+)=(\S+)$} $word -> key value] || ![string is double -strict $value]} {
            puts stderr "merge_fingers: unread parameter $word in $name"
            exit 1
        }
        set key [string tolower $key]
        if {$key ni {w l ad as pd ps}} {
            puts stderr "merge_fingers: parameter $key of $name would be lost in the merge"
            exit 1
        }
        dict set values $key $value
    }
    foreach key {w l} {
        if {![dict exists $values $key]} {
            puts stderr "merge_fingers: $name has no $key"
            exit 1
        }
    }

    # a finger drawn the other way round is the same device
    set ends [lsort [list $drain $source]]
    set key [list $model $gate $bulk {*}$ends [dict get $values w] [dict get $values l]]
    if {![dict exists $devices $key]} {
        lappend order $key
        lappend output "@$key"
        dict set devices $key [dict create name $name drain $drain source $source \
            ad 0 as 0 pd 0 ps 0 fingers 0]
    } else {
        incr merged
    }
    set device [dict get $devices $key]
    if {$drain eq [dict get $device drain]} {
        set add [dict create ad ad as as pd pd ps ps]
    } else {
        set add [dict create ad as as ad pd ps ps pd]
    }
    dict for {to from} $add {
        dict set device $to [expr {[dict get $device $to] + [dict get $values $from]}]
    }
    dict incr device fingers
    dict set devices $key $device
}

set handle [open $target w]
puts $handle "* [file tail $target]: [file tail $source] with the fingers of each transistor merged, by tools/merge_fingers.tcl"
foreach line $output {
    if {[string match @* $line]} {
        set key [string range $line 1 end]
        set device [dict get $devices $key]
        lassign $key model gate bulk
        set width [lindex $key 5]
        set length [lindex $key 6]
        set fingers [dict get $device fingers]
        puts $handle [format "%s %s %s %s %s %s ad=%.6g pd=%.6g as=%.6g ps=%.6g w=%.6g l=%.6g nf=%d" \
            [dict get $device name] [dict get $device drain] $gate [dict get $device source] $bulk $model \
            [dict get $device ad] [dict get $device pd] [dict get $device as] [dict get $device ps] \
            [expr {$width * $fingers}] $length $fingers]
    } else {
        puts $handle $line
    }
}
close $handle
puts "merge_fingers: [llength $order] transistors from [expr {[llength $order] + $merged}] fingers"
