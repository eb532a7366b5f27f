# prbs7 at code 31 with the corner's delay and amplitude codes, on transistors
set root [pwd]
foreach file {prbs.tcl measure.tcl timing.tcl bench.tcl} {
    source [file join $root tcl $file]
}

foreach name {SIGNOFF_CORNER SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
    if {![info exists env($name)] || $env($name) eq ""} {
        puts stderr "prbs7: $name is not set"
        exit 1
    }
}
set folder $env(SIGNOFF_DIR)
lassign [ldd::bench::codes_for [file join $root benches pe_codes.csv] $env(SIGNOFF_CORNER)] dly pea
set codes [dict create modcode 31 dlycode $dly peacode $pea pe_off 0 force_en 0 force_val 0 rep_en 0]

set bits [ldd::prbs::framed [ldd::prbs::prbs7] $ldd::timing::lead $ldd::timing::trail]
set header [list ".include $env(SIGNOFF_HEADER)" ".include $env(SIGNOFF_NETLIST)"]
set deck [file join $folder prbs7.sp]
set handle [open $deck w]
puts -nonewline $handle [ldd::bench::deck $root "prbs7 at $env(SIGNOFF_CORNER)" $header $codes \
    [file join $root benches stimulus prbs7.sp] [ldd::bench::pattern_run $bits die.txt]]
close $handle

if {[catch {
    set cpu [ldd::bench::run $folder $deck die.txt]
    set figures [ldd::measure::pattern [ldd::measure::read_wave [file join $folder die.txt]] \
        $bits $ldd::timing::start $ldd::timing::ui $ldd::timing::lead $ldd::timing::period]
} message]} {
    puts stderr "prbs7: $message"
    exit 1
}

puts "prbs7 at $env(SIGNOFF_CORNER) took [format %.0f $cpu] s of cpu"
foreach name {dj_ps bit_errors rise_ps fall_ps} {
    if {[dict get $figures $name] ne ""} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
}
if {[dict get $figures edge_fault] ne ""} {
    puts "no edge times: [dict get $figures edge_fault]"
}
puts "dly_code = $dly"
puts "pea_code = $pea"
puts [format "high_ma = %.4g" [dict get $figures high]]
puts [format "low_ma = %.4g" [dict get $figures low]]
