namespace eval ldd::timing {
    variable ui 400e-12
    variable edge 50e-12
    variable start 2e-9
    variable lead 20
    variable trail 8
    variable period 127
}
