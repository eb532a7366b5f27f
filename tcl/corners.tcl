namespace eval ldd::corners {}

# [[corner]] tables of a limits file, as a dict of name to its keys;
# params such as vld come out as keys of their own
proc ldd::corners::read {path} {
    set handle [open $path r]
    set text [::read $handle]
    close $handle
    set corners [dict create]
    set current ""
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match {\[*} $line]} {
            if {$current ne ""} {dict set corners [dict get $current name] $current}
            set current [expr {$line eq {[[corner]]} ? [dict create res typical cap typical] : ""}]
            continue
        }
        if {$current eq "" || $line eq "" || [string match #* $line]} continue
        if {![regexp {^(\w+)\s*=\s*(.+)$} $line -> key value]} {
            error "$path: cannot read corner line: $line"
        }
        if {$key eq "params"} {
            foreach {whole name number} [regexp -all -inline {(\w+)\s*=\s*([-0-9.eE]+)} $value] {
                dict set current $name $number
            }
        } else {
            dict set current $key [string trim $value \"]
        }
    }
    if {$current ne ""} {dict set corners [dict get $current name] $current}
    return $corners
}
