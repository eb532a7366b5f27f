# coupling from P to OUTP against PN to OUTN in the extracted core: MIM
# units by the kit's nominal area and fringe capacitance, wiring by the
# extracted coupling capacitors between the same two nets
set netlist_file $::env(SIGNOFF_NETLIST)
set handle [open $netlist_file r]
set text [read $handle]
close $handle

# kit's nominal MIM capacitance, fF per um2 and per um of edge
set area_ff 2.0
set edge_ff 0.19

proc value {word} {
    set scale {t 1e12 g 1e9 meg 1e6 k 1e3 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15 a 1e-18}
    if {![regexp -nocase {^([-+0-9.eE]+)(meg|[tgkmunpfa])?} $word -> number suffix]
            || ![string is double -strict $number]} {
        error "unreadable value $word"
    }
    set factor 1.0
    if {$suffix ne ""} {set factor [dict get $scale [string tolower $suffix]]}
    return [expr {$number * $factor}]
}

# joined lines of the core's subcircuit
set lines {}
set inside 0
foreach line [split $text \n] {
    set line [string trim $line]
    if {[regexp -nocase {^\.subckt\s+ldd_core\s} $line]} {set inside 1; continue}
    if {!$inside} continue
    if {[regexp -nocase {^\.ends} $line]} {set inside 0; break}
    if {[string match +* $line]} {
        lset lines end "[lindex $lines end] [string range $line 1 end]"
    } elseif {$line ne "" && ![string match \\** $line]} {
        lappend lines $line
    }
}
if {![llength $lines]} {
    puts stderr "balance: no subcircuit ldd_core in $netlist_file"
    exit 1
}

set sides {P OUTP PN OUTN}
set totals [dict create P 0.0 PN 0.0]
set mim [dict create P 0 PN 0]
if {[catch {
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set name [lindex $words 0]
        set nets [lmap net [lrange $words 1 2] {string toupper $net}]
        set side ""
        foreach {bottom top} $sides {
            if {[lsort $nets] eq [lsort [list $bottom $top]]} {set side $bottom}
        }
        if {$side eq ""} continue
        if {[string match -nocase c* $name]} {
            dict set totals $side [expr {[dict get $totals $side] + 1e15 * [value [lindex $words 3]]}]
        } elseif {[string match -nocase x* $name] && [lsearch -nocase $words sky130_fd_pr__cap_mim_m3_1] >= 0} {
            set parameters [dict create m 1 mf 1]
            foreach word $words {
                if {[regexp {^(\w+)=(\S+)$} $word -> key number]} {
                    dict set parameters [string tolower $key] [value $number]
                }
            }
            set width [dict get $parameters w]
            set length [dict get $parameters l]
            set units [dict get $parameters m]
            set farads [expr {$units * ($area_ff * $width * $length + $edge_ff * 2 * ($width + $length))}]
            dict set totals $side [expr {[dict get $totals $side] + $farads}]
            dict incr mim $side $units
        }
    }
} message]} {
    puts stderr "balance: $message"
    exit 1
}
foreach side {P PN} {
    if {[dict get $mim $side] == 0} {
        puts stderr "balance: no MIM unit between $side and its output"
        exit 1
    }
}

set p [dict get $totals P]
set n [dict get $totals PN]
puts [format "p_outp_ff = %.2f" $p]
puts [format "pn_outn_ff = %.2f" $n]
puts "units_p = [dict get $mim P]"
puts "units_n = [dict get $mim PN]"
puts [format "difference_pct = %.3f" [expr {200.0 * abs($p - $n) / ($p + $n)}]]
