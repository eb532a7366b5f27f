# coordinates in um, on the 5 nm grid
proc rect {layer args} {
    set corners {}
    foreach value $args {
        lappend corners [format %.3fum [uplevel 1 [list expr $value]]]
    }
    box {*}$corners
    paint $layer
}

# a rectangle and its mirror image about the centre line x = mid
proc twin {layer x1 y1 x2 y2} {
    global mid
    set x1 [uplevel 1 [list expr $x1]]
    set x2 [uplevel 1 [list expr $x2]]
    set y1 [uplevel 1 [list expr $y1]]
    set y2 [uplevel 1 [list expr $y2]]
    rect $layer $x1 $y1 $x2 $y2
    rect $layer 2*$mid-$x2 $y1 2*$mid-$x1 $y2
}

proc pin {name layer x1 y1 x2 y2} {
    uplevel 1 [list rect $layer $x1 $y1 $x2 $y2]
    label $name FreeSans 1um 0 0 0 c $layer
    port make
}
