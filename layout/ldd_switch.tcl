load ldd_switch -silent

source [file join [file dirname [info script]] shapes.tcl]

# kit device centred on (x, y)
proc place {name device x y args} {
    set x [uplevel 1 [list expr $x]]
    set y [uplevel 1 [list expr $y]]
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $name {*}$args
    select cell $name
    set bounds [box values]
    set grid [expr {round(1.0 / [cif scale out])}]
    move to [expr {round($x * $grid - ([lindex $bounds 2] - [lindex $bounds 0]) / 2)}]i \
        [expr {round($y * $grid - ([lindex $bounds 3] - [lindex $bounds 1]) / 2)}]i
}

set width 160.72
set height 96.6
set mid [expr {$width / 2}]

# floorplan
set x0 43.0
set ys 53.55
set yc 68.595

# a 9.34 um pitch keeps the high-voltage n implants of neighbouring cascodes
# 0.7 um apart; at 9.24 um, where the rings just overlap, they are too close
set pitch 9.34
set span [expr {8 * $pitch}]

# P and N columns, common centroid and mirrored with P and N exchanged
set order {p n n p n p p n}

# gate rail side of each column, mirrored with the order; the rail sits in
# the middle of the gap, clear of the outer tail stripes, and the N pair on
# the left and the P pair on the right share theirs
set rails {1 1 -1 -1 1 1 -1 -1}
set offset 4.52

# gate bus levels under the switch row; on the left GP runs low and GN high,
# on the right the other way round, so both nets have the same length
set upper 47.0
set lower 42.2
set twist [expr {($upper + $lower) / 2}]

# tail and drain plates stop 1 um short of the finger ends, away from the
# gate straps
set reach 4.0

proc column {k} {
    global x0 pitch
    return [expr {$x0 + ($k + 0.5) * $pitch}]
}

# four 10-finger units per device in each row
for {set k 0} {$k < 8} {incr k} {
    set x [column $k]
    set side [lindex $order $k]
    set rail [lindex $rails $k]
    place switch$k sky130_fd_pr__nfet_01v8 $x $ys w 10 l 0.15 nf 10 viagt 100
    # neighbours share one ring side, contacted from the right-hand column only
    place cascode$k sky130_fd_pr__nfet_g5v0d10v5 $x $yc w 12.5 l 0.5 nf 10 \
        topc 1 botc 0 viagt 100 viagb 100 grc [expr {$k == 7}]

    # gate contacts alternate top and bottom, so both rows are strapped and
    # joined by one rail
    set near [expr {$x + $rail * $offset}]
    set far [expr {$x + $rail * ($offset + 0.3)}]
    set inner [expr {$x - $rail * 2.305}]
    foreach y {5.16 -5.39} {
        rect metal1 min($far,$inner) $ys+$y max($far,$inner) $ys+$y+0.23
    }
    if {($k < 4) == ($side eq "p")} { set bus $lower } else { set bus $upper }
    if {$k == 3 || $k == 4} {
        # a rail of the low bus steps over the high bus on metal2
        rect metal1 min($near,$far) $bus max($near,$far) $upper-0.3
        rect metal1 min($near,$far) $upper+0.7 max($near,$far) $ys+5.39
        rect metal2 min($near,$far) $upper-1.0 max($near,$far) $upper+1.3
        rect via1 min($near,$far) $upper-1.0 max($near,$far) $upper-0.6
        rect via1 min($near,$far) $upper+0.9 max($near,$far) $upper+1.3
    } else {
        rect metal1 min($near,$far) $bus max($near,$far) $ys+5.39
    }

    # tail stripes up to a plate per column; the drain plate reaches the
    # cascode source over the top strap on a metal3 bridge
    rect metal2 $x-2.7 $ys-$reach $x+2.7 $ys-0.2
    rect via2 $x-2.55 $ys-$reach+0.15 $x+2.55 $ys-0.35
    rect metal2 $x-2.7 $ys+0.2 $x+2.7 $ys+$reach
    rect metal2 $x-4.2 $yc-6.3 $x+4.2 $yc-0.2
    rect metal3 $x-1.5 $ys+2.75 $x+1.5 $yc-4.4
    rect via2 $x-1.35 $ys+2.9 $x+1.35 $ys+$reach-0.15
    rect via2 $x-1.35 $yc-6.15 $x+1.35 $yc-4.55
    if {$side eq "p"} {
        rect via2 $x-2.55 $ys+0.5 $x+2.55 $ys+1.1
    } else {
        rect via2 $x-2.55 $ys+1.7 $x+2.55 $ys+2.3
    }

    # cascode drain plate, its riser starts on metal3
    rect metal2 $x-3.45 $yc+0.2 $x+3.45 $yc+5.95
    rect metal3 $x-2.2 $yc+0.2 $x+2.2 $yc+5.95
    rect via2 $x-2.05 $yc+0.35 $x+2.05 $yc+5.8

    # tail on even stripes, drain on odd; cascode source on even, output on odd
    for {set i 0} {$i <= 10} {incr i} {
        set stripe [expr {$x - 2.4 + 0.48 * $i}]
        if {$i % 2 == 0} {
            rect via1 $stripe-0.13 $ys-$reach+0.1 $stripe+0.13 $ys-0.35
        } else {
            rect via1 $stripe-0.13 $ys+0.35 $stripe+0.13 $ys+$reach-0.1
        }
        set stripe [expr {$x - 3.95 + 0.79 * $i}]
        if {$i % 2 == 0} {
            rect via1 $stripe-0.13 $yc-6.2 $stripe+0.13 $yc-0.35
        } else {
            rect via1 $stripe-0.13 $yc+0.35 $stripe+0.13 $yc+5.8
        }
    }
}

# tail plate and trunk
rect metal3 $x0+0.2 $ys-$reach $x0+$span-0.2 $ys-0.2
rect metal3 $mid-8 0 $mid+8 $ys-0.2

# gate buses, 0.3 um wide as they carry no current, crossing once under the
# trunk where GN steps over the GP jog on metal2
rect metal1 [column 0]+$offset $lower $mid+0.2 $lower+0.3
rect metal1 $mid-0.2 $lower $mid+0.2 $upper+0.3
rect metal1 $mid-0.2 $upper [column 6]-$offset $upper+0.3
rect metal1 [column 1]+$offset $upper $mid-1.8 $upper+0.3
rect metal1 $mid-2.2 $twist $mid-1.8 $upper+0.3
rect metal1 $mid-2.2 $twist $mid-0.7 $twist+0.3
rect metal2 $mid-1.1 $twist $mid+1.1 $twist+0.3
rect via1 $mid-1.1 $twist $mid-0.7 $twist+0.3
rect via1 $mid+0.7 $twist $mid+1.1 $twist+0.3
rect metal1 $mid+0.7 $twist $mid+2.2 $twist+0.3
rect metal1 $mid+1.8 $lower $mid+2.2 $twist+0.3
rect metal1 $mid+1.8 $lower [column 7]-$offset $lower+0.3

# drain links to the bleed resistors
rect metal3 40.2 $ys+0.4 [column 6]+2.7 $ys+1.2
rect metal3 [column 1]-2.7 $ys+1.6 $width-40.2 $ys+2.4

# cascode gate line, doubled on metal2 over the row
rect metal1 33.3 $yc+6.255 $width-33.3 $yc+6.6
rect metal2 $x0+0.2 $yc+6.25 $x0+$span-0.2 $yc+7.0
rect via1 $x0+0.3 $yc+6.255 $x0+$span-0.3 $yc+6.6

# outputs: the N pair on the left and the P pair on the right join the middle
# columns on two levels, each passing the other phase's middle riser on
# metal1, and the outer columns go straight up to the port plates
set level [expr {$yc + 8.0}]
set levelp [expr {$yc + 15.0}]
set plate 91.6
foreach {k top} [list 0 $plate 1 $level+4 2 $level+4 5 $levelp+4 6 $levelp+4 7 $plate] {
    set x [column $k]
    rect metal3 $x-1.25 $yc+5.95 $x+1.25 $top
}
foreach k {3 4} {
    set x [column $k]
    rect metal3 $x-1.5 $yc+5.95 $x+1.5 $plate
}

# each crossing is 4 um of metal1 under the 3 um riser, 1 um clear either
# side; the wide via stacks keep it near 0.5 ohm
foreach {y left right} [list $level 1 4 $levelp 6 3] {
    set start [expr {[column $left] + ($left < $right ? -1.25 : 1.25)}]
    set end [expr {[column $right] + ($left < $right ? 1.5 : -1.5)}]
    set pass [column [expr {$left < $right ? 3 : 4}]]
    set x1 [expr {min($start, $end)}]
    set x2 [expr {max($start, $end)}]
    rect metal3 $x1 $y $pass-2.5 $y+4
    rect metal3 $pass+2.5 $y $x2 $y+4
    rect metal1 $pass-4.9 $y $pass+4.9 $y+4
    foreach {a b} [list $pass-4.9 $pass-2.5 $pass+2.5 $pass+4.9] {
        rect metal2 $a $y $b $y+4
        rect via1 $a+0.1 $y+0.1 $b-0.1 $y+3.9
        rect via2 $a+0.1 $y+0.1 $b-0.1 $y+3.9
    }
}
rect metal3 [column 0]-1.25 $plate [column 3]+1.5 $height
rect metal3 [column 4]-1.5 $plate [column 7]+1.25 $height

# ground between the rows and along the cascode row
rect metal1 36.7 $ys+5.67 $width-36.7 $yc-6.945
rect metal1 36.7 $yc+6.945 $width-36.7 $yc+7.175

# flanks: vcas rail, ground rail and the bleed resistors
rect metal3 33.1 0 36.1 86.0
rect metal3 $width-36.1 10.0 $width-33.1 86.0
twin metal2 36.7 33.0 38.7 $yc+7.6
twin metal1 36.7 $yc+6.945 38.7 $yc+7.6
twin via1 36.8 $yc+6.95 38.6 $yc+7.55
twin via1 36.8 $ys+5.75 38.6 $yc-7.0
twin metal1 33.3 $yc+5.9 35.9 $yc+6.6
twin metal2 33.2 $yc+5.85 36.0 $yc+6.65
twin via1 33.4 $yc+5.95 35.8 $yc+6.55
twin via2 33.4 $yc+5.95 35.8 $yc+6.55

place bleedp sky130_fd_pr__res_high_po_0p35 40.5 $ys-6.0 l 10 viagl 100
place bleedn sky130_fd_pr__res_high_po_0p35 $width-40.5 $ys-6.0 l 10 viagr 100
twin metal1 36.7 $ys-12.55 40.625 $ys-11.55
twin via1 36.85 $ys-12.45 38.55 $ys-11.65
rect metal1 40.2 $ys-1.2 40.8 $ys+1.2
rect metal2 40.2 $ys+0.4 40.8 $ys+1.2
rect via1 40.3 $ys+0.5 40.7 $ys+1.1
rect via2 40.3 $ys+0.5 40.7 $ys+1.1
rect metal1 $width-40.8 $ys-1.2 $width-40.2 $ys+2.4
rect metal2 $width-40.8 $ys+1.6 $width-40.2 $ys+2.4
rect via1 $width-40.7 $ys+1.7 $width-40.3 $ys+2.3
rect via2 $width-40.7 $ys+1.7 $width-40.3 $ys+2.3

# decoupling of vcas, three units a side with the bottom contact outward
for {set k 0} {$k < 3} {incr k} {
    set y [expr {18.2 + 31.2 * $k}]
    place decapl$k sky130_fd_pr__cap_mim_m3_1 15.93 $y w 30 l 30
    sideways
    place decapr$k sky130_fd_pr__cap_mim_m3_1 $width-15.93 $y w 30 l 30
    # top plate tab onto the vcas rail, which keeps 1.34 um from the capacitor
    twin metal4 30.0 $y-4 34.7 $y+4
    twin via3 33.3 $y-3.8 34.5 $y+3.8
}
twin metal3 0 0 31.86 3.0
twin metal3 0 33.4 31.86 34.2
twin metal3 0 64.6 31.86 65.4

# ground ties to the capacitor bottom plates, clear of the top plates
twin metal2 20.0 33.4 38.7 34.2
twin via2 20.2 33.5 31.0 34.1
twin metal2 20.0 64.6 38.7 65.4
twin via2 20.2 64.7 31.0 65.3
rect metal2 2.0 0.6 $width-2.0 2.4
twin via2 2.2 0.75 29.0 2.25

# replica: the switch halves and the cascode at the bias point
set yr 22.0
place replicap sky130_fd_pr__nfet_01v8 $mid-10.5 $yr w 5 l 0.15 nf 1 topc 1 botc 0 viagb 100
place replican sky130_fd_pr__nfet_01v8 $mid+10.5 $yr w 5 l 0.15 nf 1 topc 1 botc 0 viagb 100
place replicacascode sky130_fd_pr__nfet_g5v0d10v5 $mid $yr w 0.5 l 0.66 nf 1 \
    topc 1 botc 0 viagb 100
place divider sky130_fd_pr__res_high_po_0p35 $mid+5 12.0 l 3.85 viagb 100
place feed sky130_fd_pr__res_high_po_0p35 51.5 17.0 l 14 viagb 100

# replica source and drain lines
rect metal2 $mid-10.9 $yr-0.55 $mid+10.9 $yr+0.15
rect metal2 $mid-10.9 $yr+0.8 112.0 $yr+1.6
twin metal1 $mid-10.5+0.055 $yr-0.6 $mid-10.5+0.385 $yr+0.2
twin via1 $mid-10.5+0.09 $yr-0.5 $mid-10.5+0.35 $yr+0.1
twin metal1 $mid-10.5-0.385 $yr+0.75 $mid-10.5-0.055 $yr+1.65
twin via1 $mid-10.5-0.35 $yr+0.85 $mid-10.5-0.09 $yr+1.55
rect via1 $mid-0.605 $yr-0.45 $mid-0.345 $yr+0.05

# replica cascode as a diode, up to the vcas line
rect metal1 $mid $yr+0.255 $mid+0.59 $yr+0.485
rect metal1 $mid+0.36 $yr+0.095 $mid+0.59 $yr+0.485
rect metal1 $mid-0.2 $yr+0.255 $mid+0.2 31.0
rect via1 $mid-0.2 30.1 $mid+0.2 30.9

# replica gates from the GP and GN risers
twin metal3 $mid-14 $yr+3.4 $mid-10.1 $yr+4.2
twin metal1 $mid-10.7 $yr+2.505 $mid-10.3 $yr+4.2
twin metal1 $mid-10.9 $yr+3.4 $mid-10.1 $yr+4.2
twin metal2 $mid-10.9 $yr+3.4 $mid-10.1 $yr+4.2
twin via1 $mid-10.8 $yr+3.5 $mid-10.2 $yr+4.1
twin via2 $mid-10.8 $yr+3.5 $mid-10.2 $yr+4.1

# divider and feed resistor
rect metal1 $mid+4.76 14.0 $mid+5.16 $yr+0.2
rect via1 $mid+4.83 $yr-0.5 $mid+5.09 $yr+0.1
rect metal1 $mid+4.835 7.4 $mid+5.085 8.1
rect metal1 51.35 25.0 51.65 31.0
rect via1 51.35 30.1 51.65 30.9
rect metal2 51.1 8.2 51.9 9.8
rect metal1 51.1 8.2 51.9 9.8
rect via1 51.2 8.3 51.8 9.7
rect via2 51.2 8.3 51.8 9.7

# vcas across the bottom, joining both flanks
rect metal2 33.1 30.0 $width-33.1 31.0
twin via2 33.25 30.1 35.95 30.9

# ground drops from the replica guard rings
foreach {x top} {$mid-10.5 $yr-3.1 $mid+10.5 $yr-3.1 $mid $yr-1.0 $mid+5 7.5 51.5 7.4} {
    rect metal1 $x-0.25 0.6 $x+0.25 $top
    rect via1 $x-0.25 0.75 $x+0.25 2.25
}

# gate risers to the bottom ports, 0.5 um wide and 5.5 um clear of the trunk
twin metal3 $mid-14 2.0 $mid-9 3.0
twin metal3 $mid-14 2.0 $mid-13.5 $lower
twin metal3 $mid-14 $lower $mid-13 $lower+0.8
twin metal2 $mid-14 $lower $mid-13 $lower+0.8
twin metal1 $mid-14 $lower $mid-13 $lower+0.8
twin via1 $mid-13.9 $lower+0.05 $mid-13.1 $lower+0.75
twin via2 $mid-13.9 $lower+0.05 $mid-13.1 $lower+0.75
rect metal3 100.0 0 112.0 $yr+1.6
rect via2 100.2 $yr+0.9 111.8 $yr+1.5
rect metal3 50.0 0 53.0 9.8

# ports
pin VDD metal3 100.0 0 112.0 2.0
pin VSS metal3 2.0 0 14.0 2.0
pin VLD metal3 50.0 0 53.0 2.0
pin GP metal3 $mid-12 0 $mid-9 2.0
pin GN metal3 $mid+9 0 $mid+12 2.0
pin TAIL metal3 $mid-8 0 $mid+8 2.0
pin OUTP metal3 $mid-21 $height-2.5 $mid-1 $height
pin OUTN metal3 $mid+1 $height-2.5 $mid+21 $height
pin VCAS metal3 33.1 0 36.1 2.0

writeall force
quit -noprompt
