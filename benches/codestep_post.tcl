# settling of the die current after the code step, judged bit by bit
# against 16 mA of modulation, to 2%
set root [pwd]
foreach file {measure.tcl timing.tcl} {
    source [file join $root tcl $file]
}
set bits [concat {*}[lrepeat 25 {0 0 0 1 1 1}]]
if {[catch {
    set wave [ldd::measure::read_wave [file join $env(SIGNOFF_DIR) codestep_die.txt]]
    set settle [ldd::measure::settling $wave $bits $ldd::timing::start $ldd::timing::ui 8e-9 0.02 16.0]
} message]} {
    puts stderr "codestep: $message"
    exit 1
}
puts [format "settle_ns = %.4g" [expr {$settle * 1e9}]]
