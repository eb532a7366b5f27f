# a data pattern at code 31 with the corner's delay and amplitude codes, on
# transistors: prbs7 (the default) or the short pattern of the sweep
set root [pwd]
foreach file {prbs.tcl measure.tcl timing.tcl bench.tcl} {
    source [file join $root tcl $file]
}

lassign [ldd::bench::signoff_run pattern] corner folder header process
lassign [ldd::bench::codes_for [file join $root benches pe_codes.csv] $process] dly pea
set codes [dict create modcode 31 dlycode $dly peacode $pea pe_off 0 force_en 0 force_val 0 rep_en 0]
set pattern [expr {[llength $argv] ? [lindex $argv 0] : "prbs7"}]

if {[catch {
    lassign [ldd::bench::run_pattern $root $folder $corner $header $codes $pattern] cpu figures
} message]} {
    puts stderr "$pattern: $message"
    exit 1
}

puts "$pattern at $corner took [format %.0f $cpu] s of cpu"
foreach name {dj_ps bit_errors rise_ps fall_ps} {
    if {[dict get $figures $name] ne ""} {
        puts [format "%s = %.4g" $name [dict get $figures $name]]
    }
}
if {[dict get $figures edge_fault] ne ""} {
    puts "no edge times: [dict get $figures edge_fault]"
} else {
    puts "slowest of [dict get $figures edges] edges: rise into bit [dict get $figures rise_bit], fall into bit [dict get $figures fall_bit]"
}
puts "dly_code = $dly"
puts "pea_code = $pea"
puts [format "high_ma = %.4g" [dict get $figures high]]
puts [format "low_ma = %.4g" [dict get $figures low]]
