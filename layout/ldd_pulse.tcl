load ldd_pulse -silent
drc off

# shapes in um on the 5 nm grid
proc um {value} {
    return [format %.3fum [expr {round($value * 200.0) / 200.0}]]
}

proc rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# horizontal shape over a height range {bottom top}
proc band {layer x1 x2 range} {
    rect $layer $x1 [lindex $range 0] $x2 [lindex $range 1]
}

proc shift {range dy} {
    return [list [expr {[lindex $range 0] + $dy}] [expr {[lindex $range 1] + $dy}]]
}

proc inset {range d} {
    return [list [expr {[lindex $range 0] + $d}] [expr {[lindex $range 1] - $d}]]
}

# cuts get the one-sided enclosure that magic's drawn via leaves out
proc via1 {x1 y1 x2 y2} {
    rect metal1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    rect metal2 [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2
    rect via1 $x1 $y1 $x2 $y2
}

proc via2 {x1 y1 x2 y2} {
    rect metal2 [expr {$x1 - 0.045}] $y1 [expr {$x2 + 0.045}] $y2
    rect metal3 [expr {$x1 - 0.03}] [expr {$y1 - 0.03}] [expr {$x2 + 0.03}] [expr {$y2 + 0.03}]
    rect via2 $x1 $y1 $x2 $y2
}

proc mcon {x1 y1 x2 y2} {
    rect metal1 [expr {$x1 - 0.03}] [expr {$y1 - 0.06}] [expr {$x2 + 0.03}] [expr {$y2 + 0.06}]
    rect mcon $x1 $y1 $x2 $y2
}

# cuts centred on x over a height range
proc cut1 {x range} {
    via1 [expr {$x - 0.13}] [lindex $range 0] [expr {$x + 0.13}] [lindex $range 1]
}

proc cut2 {x range} {
    via2 [expr {$x - 0.14}] [lindex $range 0] [expr {$x + 0.14}] [lindex $range 1]
}

# cut arrays inside a vertical strip {left right}
proc cuts1 {strip y1 y2} {
    via1 [expr {[lindex $strip 0] + 0.1}] $y1 [expr {[lindex $strip 1] - 0.1}] $y2
}

proc cuts2 {strip y1 y2} {
    via2 [expr {[lindex $strip 0] + 0.1}] $y1 [expr {[lindex $strip 1] - 0.1}] $y2
}

# metal1 along a source/drain column
proc column {x y1 y2} {
    rect metal1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

# kit device with its own origin on x y; the generator places by the lower
# left corner, so the cell is drawn once and placed again by getcell
proc device {name type x y args} {
    box 0um 0um 0um 0um
    magic::gencell sky130::$type draft {*}$args
    set def [instance list celldef draft]
    select cell draft
    delete
    box [um $x] [um $y] [um $x] [um $y]
    getcell $def child 0 0 parent [um $x] [um $y]
    identify $name
    select clear
}

proc pin {name index x1 y1 x2 y2} {
    rect metal3 $x1 $y1 $x2 $y2
    label $name c metal3
    port make $index
}

# floorplan
# Mirrored about the vertical axis. Rails, trunks and risers run vertically in
# metal3, lines horizontally in metal2; each strip is given by its offsets
# from the axis.
set width 66.0
set axis [expr {$width / 2.0}]

# upper edge at the top of the loads' well
set top 109.5

proc strip {left right} {
    return [list [expr {$::axis + $left}] [expr {$::axis + $right}]]
}

set vddSpine [strip -5.0 5.0]
set pRiser [strip -22.5 -19.5]
set pnRiser [strip 19.5 22.5]
set xpRiser [strip -16.6 -14.1]
set xnRiser [strip 14.1 16.6]
set taRiser [strip -13.6 -12.1]
set tbRiser [strip 12.1 13.6]
set leftRail {0.0 3.0}
set rightRail [list [expr {$width - 3.0}] $width]

# enable logic
# A pfet row over an nfet row with the gate contacts facing the channel
# between them. The devices have no guard rings, so that nets can cross the
# rows on the lines between columns; a tap strip under each rail holds the
# well and the substrate.
set nTop 6.6
set pBottom 9.6
set pitch 1.58

set vssRail [shift {-6.0 -5.3} $nTop]
set vbnLow [shift {-5.0 -4.6} $nTop]
set gTrack [shift {-4.4 -4.0} $nTop]
set nJog [shift {-3.7 -3.4} $nTop]
set inTrack [shift {0.2 0.6} $nTop]
set onTrack [shift {1.0 1.4} $nTop]
set enbTrack [shift {1.8 2.2} $nTop]
set enJog [shift {2.5 2.8} $nTop]
set pJog [shift {3.0 3.3} $pBottom]
set gJog [shift {5.0 5.3} $pBottom]
set vbnHigh [shift {5.7 6.1} $pBottom]
set vddRail [shift {6.5 7.2} $pBottom]

# origins put every gate contact 0.4 um inside the row edge facing the channel
proc pfet {name x w} {
    device $name sky130_fd_pr__pfet_01v8 $x [expr {$::pBottom + $w / 2.0 + 0.655}] \
        w $w l 0.15 nf 1 topc 0 botc 1 guard 0
}

proc nfet {name x w} {
    device $name sky130_fd_pr__nfet_01v8 $x [expr {$::nTop - $w / 2.0 - 0.63}] \
        w $w l 0.15 nf 1 topc 1 botc 0 guard 0
}

# gate column from the nfet contact to the pfet contact, or to top
proc gate {x {top {}}} {
    if {$top eq {}} {set top [expr {$::pBottom + 0.63}]}
    rect metal1 [expr {$x - 0.15}] [expr {$::nTop - 0.625}] [expr {$x + 0.15}] $top
}

# source/drain columns out of the rows, pfets upwards and nfets downwards
proc up {x top} {column $x [expr {$::pBottom + 2.8}] $top}
proc down {x bottom} {column $x $bottom [expr {$::nTop - 1.7}]}

# source/drain column joined across to a line between columns
proc jog {x line range} {
    band metal1 [expr {min($x, $line) - 0.115}] [expr {max($x, $line) + 0.115}] $range
}

# tap strip under a rail
proc tap {diff contact x1 x2 y} {
    rect $diff $x1 [expr {$y - 0.25}] $x2 [expr {$y + 0.25}]
    rect $contact [expr {$x1 + 0.2}] [expr {$y - 0.085}] [expr {$x2 - 0.2}] [expr {$y + 0.085}]
    rect locali [expr {$x1 + 0.1}] [expr {$y - 0.085}] [expr {$x2 - 0.1}] [expr {$y + 0.085}]
    mcon [expr {$x1 + 0.3}] [expr {$y - 0.085}] [expr {$x2 - 0.3}] [expr {$y + 0.085}]
}

# PE_OFF inverter, PE_ON on the line to its right
set invLeft 4.0
set invGate [expr {$invLeft + 0.79}]
set onLine [expr {$invLeft + $pitch}]
pfet XM13 $invGate 2
nfet XM14 $invGate 1
gate $invGate
cut1 $invGate $inTrack
cut2 $invGate $inTrack
up [expr {$invGate - 0.22}] [lindex $vddRail 0]
down [expr {$invGate - 0.22}] [lindex $vssRail 1]
up [expr {$invGate + 0.22}] [lindex $pJog 1]
down [expr {$invGate + 0.22}] [lindex $nJog 0]
jog [expr {$invGate + 0.22}] $onLine $pJog
jog [expr {$invGate + 0.22}] $onLine $nJog
column $onLine [lindex $nJog 0] [lindex $pJog 1]
cut1 $onLine $onTrack

# one enable bit: PEA and PE_ON make EN_B, EN_B makes EN, and the pass pair
# carries VBN to the tail gate G unless EN_B clamps G to VSS
#   column 0  PE_ON gate   pfet VDD|EN_B  nfet VSS|S
#   column 1  PEA gate     pfet EN_B|VDD  nfet S|EN_B
#   column 2  EN_B gate    pfet VBN|G     nfet VSS|G
#   column 3  EN_B gate    pfet VDD|EN    nfet VSS|EN
#   column 4  EN gate                     nfet G|VBN
proc bit {first left} {
    for {set k 0} {$k < 5} {incr k} {
        set line($k) [expr {$left + $k * $::pitch}]
        set x($k) [expr {$left + 0.79 + $k * $::pitch}]
        set l($k) [expr {$x($k) - 0.22}]
        set r($k) [expr {$x($k) + 0.22}]
    }
    pfet XM[expr {$first + 1}] $x(0) 2
    pfet XM$first $x(1) 2
    pfet XM[expr {$first + 7}] $x(2) 4
    pfet XM[expr {$first + 4}] $x(3) 2
    nfet XM[expr {$first + 3}] $x(0) 2
    nfet XM[expr {$first + 2}] $x(1) 2
    nfet XM[expr {$first + 8}] $x(2) 1
    nfet XM[expr {$first + 5}] $x(3) 1
    nfet XM[expr {$first + 6}] $x(4) 2

    # gates
    foreach k {0 1 2 3} {gate $x($k)}
    gate $x(4) [lindex $::enJog 1]
    cut1 $x(0) $::onTrack
    cut1 $x(1) $::inTrack
    cut2 $x(1) $::inTrack
    cut1 $x(2) $::enbTrack
    cut1 $x(3) $::enbTrack

    # supplies
    foreach xs [list $l(0) $r(1) $l(3)] {up $xs [lindex $::vddRail 0]}
    foreach xs [list $l(0) $l(2) $l(3)] {down $xs [lindex $::vssRail 1]}

    # EN_B from the pfet drains down line 1, on to the nfet drain by line 2
    up $r(0) [lindex $::pJog 1]
    up $l(1) [lindex $::pJog 1]
    jog $r(0) $l(1) $::pJog
    column $line(1) [lindex $::enbTrack 0] [lindex $::pJog 1]
    band metal2 [expr {$line(1) - 0.2}] [expr {$x(3) + 0.2}] $::enbTrack
    cut1 $line(1) $::enbTrack
    cut1 $line(2) $::enbTrack
    column $line(2) [lindex $::nJog 0] [lindex $::enbTrack 1]
    down $r(1) [lindex $::nJog 0]
    jog $r(1) $line(2) $::nJog

    # series node S
    down $r(0) [lindex $::nJog 0]
    down $l(1) [lindex $::nJog 0]
    jog $r(0) $l(1) $::nJog

    # EN down line 4, across to the column 4 gate
    up $r(3) [lindex $::pJog 1]
    jog $r(3) $line(4) $::pJog
    column $line(4) [lindex $::nJog 0] [lindex $::pJog 1]
    down $r(3) [lindex $::nJog 0]
    jog $r(3) $line(4) $::nJog
    jog $line(4) [expr {$x(4) + 0.035}] $::enJog

    # G down line 3 to the clamp, across to the pass nfet, up to the tails
    column $r(2) [expr {$::pBottom + 4.8}] [lindex $::gJog 1]
    jog $r(2) $line(3) $::gJog
    column $line(3) [expr {[lindex $::gTrack 0] - 0.03}] [lindex $::gJog 1]
    down $r(2) [lindex $::nJog 0]
    jog $r(2) $line(3) $::nJog
    down $l(4) [expr {[lindex $::gTrack 0] - 0.03}]
    band metal2 [expr {$line(3) - 0.2}] [expr {$x(4) - 0.02}] $::gTrack
    cut1 $line(3) $::gTrack
    cut1 $l(4) $::gTrack
    cut1 $line(3) $::gJog
    cut2 $line(3) $::gJog

    # VBN on both pass devices
    column $l(2) [expr {$::pBottom + 4.8}] [expr {[lindex $::vbnHigh 1] + 0.03}]
    cut1 $l(2) $::vbnHigh
    down $r(4) [expr {[lindex $::vbnLow 0] - 0.03}]
    cut1 $r(4) $::vbnLow
}

# bits 0 and 1 abut the inverter; bit 2 sits right of the DDN trunk
set bitLeft [list $onLine [expr {$onLine + 5 * $pitch}] [expr {$axis + 13.5}]]
foreach first {15 24 33} left $bitLeft {
    bit $first $left
}
set bitRight [expr {[lindex $bitLeft 2] + 5 * $pitch}]

# VBN trunk just left of the bit 0 pass nfet cut
set vbnX 12.4

proc bitColumn {bit k} {
    return [expr {[lindex $::bitLeft $bit] + 0.79 + $k * $::pitch}]
}

# wells, taps, rails and tracks
foreach {x1 x2} [list $invLeft [expr {[lindex $bitLeft 1] + 5 * $pitch}] [lindex $bitLeft 2] $bitRight] {
    rect nwell [expr {$x1 - 0.4}] [expr {$pBottom + 0.1}] [expr {$x2 + 0.4}] [expr {$pBottom + 7.4}]
    tap nsd nsc $x1 $x2 [expr {$pBottom + 6.85}]
    tap psd psc $x1 $x2 [expr {$nTop - 5.65}]
}
band metal1 0.0 $width $vssRail
band metal1 [expr {$invLeft - 0.1}] $bitRight $vddRail
band metal2 [expr {$onLine - 0.2}] [expr {[bitColumn 2 0] + 0.2}] $onTrack
band metal2 [expr {[bitColumn 0 2] - 0.42}] [expr {[bitColumn 2 2] - 0.02}] $vbnHigh
band metal2 [expr {$vbnX - 0.4}] [expr {[bitColumn 2 4] + 0.42}] $vbnLow

# tails
# Each row is mirrored about the axis, the two larger switches being split in
# halves at both ends. Row TA feeds the D pair and row TB the DD pair; a
# column's two switches share one gate.
set tailLow 22.2
set tailHigh [expr {$tailLow + 10.13}]
set tailSpan [strip -13.91 13.91]
set gateLines {{25.9 26.4} {26.75 27.25} {27.6 28.1}}

set x [lindex $tailSpan 0]
set tailColumns {}
foreach {fingers low high bit} {
    8 XM12_0 XM11_0 2
    4 XM10_0 XM9_0 1
    4 XM8 XM7 0
    4 XM10_1 XM9_1 1
    8 XM12_1 XM11_1 2
} {
    set extent [expr {0.79 * $fingers + 1.14}]
    set x0 [expr {$x + $extent / 2.0}]
    set x [expr {$x + $extent}]
    lappend tailColumns $x0 $bit
    foreach name [list $low $high] y [list $tailLow $tailHigh] {
        device $name sky130_fd_pr__nfet_01v8 $x0 $y w 6.35 l 0.5 nf $fingers

        # sources on the VSS line, drains on the tail line
        for {set k 0} {$k <= $fingers} {incr k} {
            set xs [expr {$x0 + ($k - $fingers / 2.0) * 0.79}]
            if {$k % 2 == 0} {
                cut1 $xs [shift {-2.9 -0.4} $y]
            } else {
                cut1 $xs [shift {0.4 2.9} $y]
            }
        }

        # guard ring onto the outer sources on li
        set edge [expr {$extent / 2.0}]
        set outer [expr {$fingers * 0.395}]
        rect locali [expr {$x0 - $edge}] [expr {$y - 1.0}] [expr {$x0 - $outer}] [expr {$y + 1.0}]
        rect locali [expr {$x0 + $outer}] [expr {$y - 1.0}] [expr {$x0 + $edge}] [expr {$y + 1.0}]
    }

    # gate straps on the contacts of both rows, joined by a bar kept narrow
    # so that the wide-metal spacing does not reach the drains
    set reach [expr {($fingers - 1) * 0.395 + 0.23}]
    rect metal1 [expr {$x0 - $reach}] [expr {$tailLow + 3.335}] [expr {$x0 + $reach}] [expr {$tailLow + 3.565}]
    rect metal1 [expr {$x0 - $reach}] [expr {$tailHigh - 3.565}] [expr {$x0 + $reach}] [expr {$tailHigh - 3.335}]
    rect metal1 [expr {$x0 - 0.5}] [expr {$tailLow + 3.335}] [expr {$x0 + 0.5}] [expr {$tailHigh - 3.335}]
    set line [lindex $gateLines $bit]
    via1 [expr {$x0 - 0.5}] [expr {[lindex $line 0] + 0.1}] [expr {$x0 + 0.5}] [expr {[lindex $line 1] - 0.1}]
}

foreach y [list $tailLow $tailHigh] {
    rect metal2 0.0 [expr {$y - 3.0}] $width [expr {$y - 0.3}]
    band metal2 {*}$tailSpan [shift {0.3 3.0} $y]
}

# tail gates G0 to G2 up from line 3 of each bit
foreach bit {0 1 2} {
    set line [lindex $gateLines $bit]
    set riser [expr {[bitColumn $bit 3] - 0.79}]
    set ends [list [expr {$riser - 0.5}] [expr {$riser + 0.5}]]
    foreach {x0 tailBit} $tailColumns {
        if {$tailBit == $bit} {lappend ends [expr {$x0 - 0.6}] [expr {$x0 + 0.6}]}
    }
    band metal2 [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends] $line
    rect metal3 [expr {$riser - 0.5}] [expr {[lindex $gJog 0] - 0.03}] [expr {$riser + 0.5}] [expr {[lindex $line 1] + 0.03}]
    via2 [expr {$riser - 0.4}] [expr {[lindex $line 0] + 0.05}] [expr {$riser + 0.4}] [expr {[lindex $line 1] - 0.05}]
}

# XOR pairs
# Units of two fingers, interdigitated and mirrored about the axis so that
# both devices of a pair share one centroid. A poly strap joins the first
# finger to the top contact of the second, so each unit has one gate contact.
set pairLow 41.0
set pairHigh 49.4
set pairSpan [strip -12.6 12.6]
lassign $pairSpan pairLeft pairRight
set units {A {XM3 0 XN} B {XM4 1 XP} C {XM5 0 XP} D {XM6 1 XN}}
set bands {XP {1.05 2.35} T {-0.65 0.65} XN {-2.35 -1.05}}

foreach y [list $pairLow $pairHigh] pattern {CDCDCDDCDCDC ABABABBABABA} {
    set count [dict create]
    for {set i 0} {$i < 12} {incr i} {
        lassign [dict get $units [string index $pattern $i]] name line drain
        dict incr count $name
        set x0 [expr {$pairLeft + 1.05 + 2.1 * $i}]
        device ${name}_[dict get $count $name] sky130_fd_pr__nfet_01v8 $x0 $y w 5 l 0.15 nf 2

        # drain on its line, sources on the tail line
        cut1 $x0 [inset [shift [dict get $bands $drain] $y] 0.1]
        cut1 [expr {$x0 - 0.48}] [inset [shift [dict get $bands T] $y] 0.1]
        cut1 [expr {$x0 + 0.48}] [inset [shift [dict get $bands T] $y] 0.1]

        # gate; the idle bottom contact is grown to the metal1 minimum area
        rect poly [expr {$x0 - 0.315}] [expr {$y + 2.61}] [expr {$x0 + 0.405}] [expr {$y + 2.94}]
        rect metal1 [expr {$x0 - 0.385}] [expr {$y - 2.96}] [expr {$x0 - 0.095}] [expr {$y - 2.66}]
        set centre [expr {$y + 3.8 + 0.7 * $line}]
        rect metal1 [expr {$x0 + 0.095}] [expr {$y + 2.66}] [expr {$x0 + 0.385}] [expr {$centre + 0.2}]
        via1 [expr {$x0 + 0.11}] [expr {$centre - 0.13}] [expr {$x0 + 0.37}] [expr {$centre + 0.13}]
    }
    band metal2 {*}$pairSpan [shift {3.6 4.0} $y]
    band metal2 {*}$pairSpan [shift {4.3 4.7} $y]

    # guard rings to both VSS rails
    mcon [expr {$pairLeft + 0.1}] [expr {$y - 3.37}] [expr {$pairRight - 0.1}] [expr {$y - 3.2}]
    rect metal1 [expr {$pairLeft - 0.53}] [expr {$y - 3.43}] [expr {$pairRight + 0.53}] [expr {$y - 3.14}]
    via1 [expr {$pairLeft - 0.5}] [expr {$y - 3.415}] [expr {$pairLeft - 0.24}] [expr {$y - 3.155}]
    via1 [expr {$pairRight + 0.24}] [expr {$y - 3.415}] [expr {$pairRight + 0.5}] [expr {$y - 3.155}]
    rect metal2 1.0 [expr {$y - 3.435}] [expr {$width - 1.0}] [expr {$y - 3.135}]
    via2 0.4 [expr {$y - 3.435}] 2.6 [expr {$y - 3.135}]
    via2 [expr {$width - 2.6}] [expr {$y - 3.435}] [expr {$width - 0.4}] [expr {$y - 3.135}]
}

# pair lines: XP leaves on the left, XN on the right, each tail line on its
# own riser
foreach y [list $pairLow $pairHigh] riser [list $tbRiser $taRiser] {
    band metal2 [lindex $xpRiser 0] [expr {$pairRight - 0.2}] [shift [dict get $bands XP] $y]
    band metal2 [expr {$pairLeft + 0.2}] [lindex $xnRiser 1] [shift [dict get $bands XN] $y]
    set x1 [expr {min([lindex $riser 0], $pairLeft + 0.2)}]
    set x2 [expr {max([lindex $riser 1], $pairRight - 0.3)}]
    band metal2 $x1 $x2 [shift [dict get $bands T] $y]
}

foreach riser [list $taRiser $tbRiser] tail [list $tailHigh $tailLow] pair [list $pairHigh $pairLow] {
    rect metal3 [lindex $riser 0] [expr {$tail + 0.3}] [lindex $riser 1] [expr {$pair + 0.65}]
    cuts2 $riser [expr {$tail + 0.4}] [expr {$tail + 2.9}]
    cuts2 $riser [expr {$pair - 0.55}] [expr {$pair + 0.55}]
}

# thick-oxide cascodes
# Each is split in two stacked halves of 20 fingers on a shared guard ring,
# about 3 um clear of the thin devices below.
set cascodeLow 62.965
set cascodeHigh [expr {$cascodeLow + 11.93}]

foreach name {XM1 XM2} side {-1 1} {
    set x0 [expr {$axis + $side * 18.0}]
    foreach half {0 1} y [list $cascodeLow $cascodeHigh] {
        device ${name}_$half sky130_fd_pr__nfet_g5v0d10v5 $x0 $y w 10 l 0.5 nf 20

        # sources on the lower line, drains on the upper one
        for {set k 0} {$k <= 20} {incr k} {
            set xs [expr {$x0 + ($k - 10) * 0.79}]
            if {$k % 2 == 0} {
                cut1 $xs [shift {-4.7 -0.4} $y]
            } else {
                cut1 $xs [shift {0.4 4.7} $y]
            }
        }
        rect metal2 [expr {$x0 - 8.1}] [expr {$y - 4.8}] [expr {$x0 + 8.1}] [expr {$y - 0.3}]
        rect metal2 [expr {$x0 - 8.1}] [expr {$y + 0.3}] [expr {$x0 + 8.1}] [expr {$y + 4.8}]
    }

    # gates to the VDD spine through a plate over the shared ring
    set y1 [expr {$cascodeLow + 5.16}]
    set y2 [expr {$cascodeHigh - 5.16}]
    set inner [expr {$axis - $side * 4.0}]
    rect metal1 [expr {min($x0 - 7.735, $inner)}] $y1 [expr {max($x0 + 7.735, $inner)}] $y2
    set x1 [expr {$axis - $side * 4.7}]
    set x2 [expr {$axis - $side * 4.1}]
    via1 [expr {min($x1, $x2)}] [expr {$y1 + 0.14}] [expr {max($x1, $x2)}] [expr {$y2 - 0.14}]
    via2 [expr {min($x1, $x2)}] [expr {$y1 + 0.14}] [expr {max($x1, $x2)}] [expr {$y2 - 0.14}]
}

# XP and XN up the outer sides of the pairs to the cascode sources; both
# risers start at the lower XN line so that they are equally long
foreach riser [list $xpRiser $xnRiser] band {XP XN} {
    set lines {}
    foreach y [list $pairLow $pairHigh] {
        lappend lines [shift [dict get $bands $band] $y]
    }
    foreach y [list $cascodeLow $cascodeHigh] {
        lappend lines [shift {-4.8 -0.3} $y]
    }
    set bottom [expr {$pairLow + [lindex [dict get $bands XN] 0] - 0.03}]
    rect metal3 [lindex $riser 0] $bottom [lindex $riser 1] [expr {$cascodeHigh - 0.27}]
    foreach line $lines {
        cuts2 $riser {*}[inset $line 0.1]
    }
}

# loads, with the outputs rising from the cascode drains past the lower end
# of each load to the top edge
set loadY 96.115
foreach name {XR1 XR2} side {-1 1} riser [list $pRiser $pnRiser] {
    set x0 [expr {$axis + $side * 18.0}]
    device $name sky130_fd_pr__res_generic_po $x0 $loadY w 10 l 20.8
    rect metal3 [lindex $riser 0] [expr {$cascodeLow + 0.27}] [lindex $riser 1] $top
    foreach y [list $cascodeLow $cascodeHigh] {
        cuts2 $riser [expr {$y + 0.4}] [expr {$y + 4.7}]
    }
    cuts1 $riser [expr {$loadY - 12.3}] [expr {$loadY - 10.65}]
    cuts2 $riser [expr {$loadY - 12.3}] [expr {$loadY - 10.65}]
    via1 [expr {$x0 - 4.8}] [expr {$loadY + 10.75}] [expr {$x0 + 4.8}] [expr {$loadY + 12.3}]
}

# supplies
# VDD comes up the axis to the bus over the loads. VSS has a rail on each
# side edge that ties every guard ring, the tail sources and the logic.
rect metal2 [expr {$axis - 22.98}] [expr {$loadY + 10.6}] [expr {$axis + 22.98}] [expr {$loadY + 12.4}]
band metal3 {*}$vddSpine [list 0.0 [expr {$loadY + 12.43}]]
cuts2 $vddSpine [expr {$loadY + 10.75}] [expr {$loadY + 12.3}]
cuts1 $vddSpine {*}[inset $vddRail 0.1]
cuts2 $vddSpine {*}[inset $vddRail 0.1]

foreach rail [list $leftRail $rightRail] {
    band metal3 {*}$rail [list 0.0 [expr {$loadY + 0.6}]]
    set inside [inset $rail 0.2]
    cuts1 $inside {*}[inset $vssRail 0.1]
    cuts2 $inside {*}[inset $vssRail 0.1]
    foreach y [list $tailLow $tailHigh] {
        cuts2 $inside [expr {$y - 2.9}] [expr {$y - 0.4}]
    }
}

# cascode and load guard rings on the rails
foreach y [list $cascodeLow $loadY] reach {8.57 5.565} {
    foreach side {-1 1} {
        set ring [expr {$axis + $side * (18.0 + $reach)}]
        set rail [expr {$side < 0 ? 1.5 : $width - 1.5}]
        mcon [expr {$ring - 0.085}] [expr {$y - 1.0}] [expr {$ring + 0.085}] [expr {$y + 1.0}]
        cut1 $ring [shift {-0.5 0.5} $y]
        band metal2 [expr {min($rail, $ring)}] [expr {max($rail, $ring)}] [shift {-0.5 0.5} $y]
        via2 [expr {$rail - 1.1}] [expr {$y - 0.45}] [expr {$rail + 1.1}] [expr {$y + 0.45}]
    }
}

# ports
# inputs rise from 2 um stubs on the bottom edge on 1 um trunks
proc input {name index x top} {
    pin $name $index [expr {$x - 1.0}] 0.0 [expr {$x + 1.0}] 2.0
    rect metal3 [expr {$x - 0.5}] 0.0 [expr {$x + 0.5}] [expr {$top + 0.03}]
}

pin VDD 1 [lindex $vddSpine 0] 0.0 [lindex $vddSpine 1] 2.0
pin VSS 2 [expr {$width - 10.0}] 0.0 $width 2.0

input VBN 3 $vbnX [lindex $vbnHigh 1]
via2 [expr {$vbnX - 0.45}] [lindex $vbnLow 0] [expr {$vbnX + 0.05}] [lindex $vbnLow 1]
via2 [expr {$vbnX - 0.45}] [lindex $vbnHigh 0] [expr {$vbnX + 0.45}] [lindex $vbnHigh 1]

foreach name {DP DN DDP DDN} index {4 5 6 7} offset {-8.6 8.6 -11.1 11.1} y [list $pairHigh $pairHigh $pairLow $pairLow] line {0 1 0 1} {
    set x [expr {$axis + $offset}]
    set centre [expr {$y + 3.8 + 0.7 * $line}]
    input $name $index $x [expr {$centre + 0.2}]
    via2 [expr {$x - 0.4}] [expr {$centre - 0.14}] [expr {$x + 0.4}] [expr {$centre + 0.14}]
}

foreach name {PEA0 PEA1 PEA2} index {8 9 10} bit {0 1 2} {
    input $name $index [bitColumn $bit 1] [lindex $inTrack 1]
}
input PE_OFF 11 $invGate [lindex $inTrack 1]

pin P 12 [lindex $pRiser 0] [expr {$top - 2.0}] [lindex $pRiser 1] $top
pin PN 13 [lindex $pnRiser 0] [expr {$top - 2.0}] [lindex $pnRiser 1] $top

writeall force
quit -noprompt
