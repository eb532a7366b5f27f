# self-checking bench and reset test of ldd_treg in Icarus
set root [pwd]
source [file join $root tcl logic.tcl]

if {[info exists ::env(SIGNOFF_DIR)] && $::env(SIGNOFF_DIR) ne ""} {
    set folder $::env(SIGNOFF_DIR)
} else {
    set folder [file join $root build treg]
}
file mkdir $folder

set rtl [file join $root rtl ldd_treg.sv]
if {[catch {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "missing tool $tool"
        }
    }
    set bench [ldd::logic::icarus $folder ldd_treg_tb \
        [list $rtl [file join $root benches treg ldd_treg_tb.sv]]]
    set failures [ldd::logic::figure $bench failures]
    set reset [ldd::logic::icarus $folder ldd_treg_reset_tb \
        [list $rtl [file join $root benches treg ldd_treg_reset_tb.sv]]]
    set unknown [ldd::logic::figure $reset unknown_outputs]
} message]} {
    puts stderr "treg: $message"
    exit 1
}

foreach line [split $bench\n$reset \n] {
    if {$line ne "" && ![regexp { = |\$finish} $line]} {
        puts $line
    }
}
puts "failures = $failures"
puts "unknown_outputs = $unknown"
