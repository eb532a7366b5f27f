# a plain deck of benches/ run at its process's pulse codes: the table's DLY
# and PEA take the place of the deck's own on its .param line, and signoff's
# models and cells those of the deck; an optional script then reads the run
# folder and prints more figures
set root [pwd]
source [file join $root tcl bench.tcl]

lassign $argv name post
lassign [ldd::bench::signoff_run $name] corner folder header process
lassign [ldd::bench::codes_for [file join $root benches pe_codes.csv] $process] dly pea

if {[catch {
    set handle [open [file join $root benches $name.sp] r]
    set lines [split [read $handle] \n]
    close $handle

    set deck [list "[lindex $lines 0] ($corner, codes $dly and $pea)" {*}$header]
    set coded 0
    foreach line [lrange $lines 1 end] {
        # the corner's header sets the supplies
        if {[regexp {^\.param\s+vdd=} $line]} continue
        if {[regexp {^\.include\s+(\S+)\s*$} $line -> file]} {
            set line ".include [file join $root benches $file]"
        }
        if {[regexp {^\.param\s.*\mdlycode=\d+.*\mpeacode=\d+} $line]} {
            regsub {\mdlycode=\d+} $line dlycode=$dly line
            regsub {\mpeacode=\d+} $line peacode=$pea line
            incr coded
        }
        lappend deck $line
    }
    if {$coded != 1} {
        error "benches/$name.sp needs one .param line with dlycode and peacode, has $coded"
    }
    set path [file join $folder $name.sp]
    set handle [open $path w]
    puts $handle [join $deck \n]
    close $handle

    ldd::bench::run $folder $path {}
    set handle [open [file join $folder $name.log] r]
    set log [read $handle]
    close $handle
} message]} {
    puts stderr "$name: $message"
    exit 1
}

puts "$name at $corner with DLY $dly and PEA $pea"
foreach line [split $log \n] {
    if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)(\s|$)} $line -> figure value]
            && [string is double -strict $value]} {
        puts "$figure = $value"
    }
}
puts "dly_code = $dly"
puts "pea_code = $pea"

if {$post ne ""} {
    if {[catch {exec tclsh [file join $root $post] 2>@ stderr} output]} {
        puts stderr "$name: $post: $output"
        exit 1
    }
    puts $output
}
