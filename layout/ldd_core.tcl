load ldd_core -silent

source [file join [file dirname [info script]] shapes.tcl]

# cell with its lower-left corner at (x, y), turned about its own centre
proc put {name x y {turn {}}} {
    set grid [expr {round(1.0 / [cif scale out])}]
    select cell $name
    foreach step $turn {$step}
    move to [expr {round($x * $grid)}]i [expr {round($y * $grid)}]i
    select clear
}

# kit device on the left and its mirror image on the right
proc pair {left right device x y args} {
    global mid
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $left {*}$args
    select cell $left
    set bounds [box values]
    set width [expr {([lindex $bounds 2] - [lindex $bounds 0]) * [cif scale out]}]
    put $left $x $y
    box 0um 0um 0um 0um
    magic::gencell sky130::$device $right {*}$args
    put $right [expr {2 * $mid - $x - $width}] $y sideways
}

# switch at the origin; its ports, from its own script
set switch_width 160.72
set switch_height 96.6
set mid [expr {$switch_width / 2}]
box 0um 0um 0um 0um
getcell ldd_switch child 0 0 parent 0um 0um

# couplers and snubbers, two units a column, 24.7 um wide; the snubber
# columns measure 26.56 by 52.6 um and the coupler columns, 26.7 um long
# units, 56.6 um, with the top plate's tab at 12.29 to 12.81 um and the
# bottom plate's metal4 strip along the right edge
set unit_width 26.56
set unit_height 52.6
set coupler_height 56.6
set ymim [expr {$switch_height + 7.4}]
set xcoupler [expr {$mid - 3 - $unit_width}]
set xsnubber [expr {$xcoupler - 4 - $unit_width}]
pair xcouplerp xcouplern sky130_fd_pr__cap_mim_m3_1 $xcoupler $ymim w 24.7 l 26.7 nx 1 ny 2
pair xsnubcp xsnubcn sky130_fd_pr__cap_mim_m3_1 $xsnubber $ymim w 24.7 l 24.7 nx 1 ny 2

# snubber resistors beside them, 10 by 35.4 um with metal1 heads
set xresistor [expr {$xsnubber - 4 - 10}]
set yresistor [expr {$ymim + ($unit_height - 35.4) / 2}]
pair xsnubrp xsnubrn sky130_fd_pr__res_generic_po $xresistor $yresistor w 10 l 31.1 guard 0

# outputs: top plates on metal4, down to the switch and out at the sides;
# the bars land on the outer 15 um of the ports, 12 um apart
set xedge -12
set ybar 98.0
twin metal4 $xedge $ybar $mid-6 $ybar+4.5
twin metal4 $mid-21 $switch_height-2.5 $mid-6 $ybar+4.5
twin via3 $mid-20.8 $switch_height-2.3 $mid-6.2 $switch_height-0.2
foreach x [list $xcoupler $xsnubber] {
    twin metal4 $x+12.29 $ybar+4.5 $x+12.81 $ymim+1.0
}

# pulse stage above, turned over so that P and PN face the couplers
set pulse_width 66.0
set pulse_height 109.5
set xpulse [expr {$mid - $pulse_width / 2}]
set ypulse 170.0
set ytop [expr {$ypulse + $pulse_height}]
box 0um 0um 0um 0um
getcell ldd_pulse child 0 0 parent 0um 0um
put ldd_pulse_0 $xpulse $ypulse upsidedown

# pulse outputs onto the coupler plates, narrowed to the port at the end
twin metal3 $xcoupler+4 $ymim+$coupler_height-4 $xcoupler+$unit_width-4 $ypulse-2
twin metal3 $xpulse+10.5 $ypulse-2 $xpulse+13.5 $ypulse+2
label P FreeSans 1um 0 0 0 c metal3
box [format %.3fum [expr {2 * $mid - $xpulse - 13.5}]] [format %.3fum [expr {$ypulse - 2}]] \
    [format %.3fum [expr {2 * $mid - $xpulse - 10.5}]] [format %.3fum [expr {$ypulse + 2}]]
label PN FreeSans 1um 0 0 0 c metal3

# snubber plates to the resistors' lower heads
twin metal3 $xresistor+1 $yresistor+0.6 $xsnubber+0.5 $yresistor+2.7
twin metal2 $xresistor+1 $yresistor+0.6 $xresistor+9 $yresistor+2.7
twin via2 $xresistor+5.5 $yresistor+0.8 $xresistor+8.8 $yresistor+2.5
twin via1 $xresistor+1.2 $yresistor+0.8 $xresistor+4.5 $yresistor+2.5

# supplies: ground rail on the left, VDD rail on the right, VDD across the
# top for the resistors' upper heads
rect metal3 $xedge+4 -8 $xedge+10 $ypulse
rect metal3 2 -8 14 2
rect metal3 $xedge+4 -8 14 -3
rect metal3 2*$mid-$xedge-10 -8 2*$mid-$xedge-4 $ypulse
rect metal3 100 -8 112 2
rect metal3 100 -8 2*$mid-$xedge-4 -3
twin metal1 $xresistor+1 $yresistor+33.3 $xresistor+9 $ymim+$coupler_height+5
twin via1 $xresistor+1.2 $ymim+$coupler_height+2.2 $xresistor+8.8 $ymim+$coupler_height+4.8
rect metal2 $xresistor $ymim+$coupler_height+2 2*$mid-$xedge-4 $ymim+$coupler_height+5
rect via2 2*$mid-$xedge-9.8 $ymim+$coupler_height+2.2 2*$mid-$xedge-4.2 $ymim+$coupler_height+4.8

# pulse supplies: VDD over its inputs on metal4, ground from its left rail
rect metal3 2*$mid-$xedge-10 $ypulse 2*$mid-$xedge-4 $ytop
rect metal4 $xpulse+28 $ytop-6 2*$mid-$xedge-4 $ytop
rect via3 $xpulse+28.2 $ytop-1.8 $xpulse+37.8 $ytop-0.2
rect via3 2*$mid-$xedge-9.8 $ytop-5.8 2*$mid-$xedge-4.2 $ytop-0.2
rect metal3 $xedge+4 $ypulse $xedge+10 $ypulse+60
rect metal3 $xedge+4 $ypulse+54 $xpulse+2.5 $ypulse+60

# ports
pin VDD metal3 2*$mid-$xedge-10 -8 2*$mid-$xedge-4 -3
pin VSS metal3 $xedge+4 -8 $xedge+10 -3
pin VLD metal3 50.0 0 53.0 2.0
pin GP metal3 $mid-12 0 $mid-9 2.0
pin GN metal3 $mid+9 0 $mid+12 2.0
pin TAIL metal3 $mid-8 0 $mid+8 2.0
pin VCAS metal3 33.1 0 36.1 2.0
pin OUTP metal4 $xedge $ybar $xedge+3 $ybar+4.5
pin OUTN metal4 2*$mid-$xedge-3 $ybar 2*$mid-$xedge $ybar+4.5

# pulse inputs on the stage's own ports, x from its left edge
foreach {name x} {VBN 11.4 DP 23.4 DN 40.6 DDP 20.9 DDN 43.1 PEA0 6.95 PEA1 14.85 PEA2 47.87 PE_OFF 3.79} {
    pin $name metal3 $xpulse+$x $ytop-2 $xpulse+$x+2 $ytop
}

# cells read from disk are written back on the lambda grid, which rounds
# the kit cells' half-lambda edges, so only new cells are written
writeall modified
quit -noprompt
