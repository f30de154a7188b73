namespace eval wrdata {
    # The columns COLUMNS of a file that ngspice's wrdata wrote with wr_singlescale and wr_vecnames, by name, each a
    # list of numbers. The first of COLUMNS is the scale and may not go back.
    proc read {path columns} {
        if {![file exists $path]} { error "no $path" }
        set fh [open $path]
        set lines [split [::read $fh] \n]
        close $fh
        set names [regexp -all -inline {\S+} [lindex $lines 0]]
        set indices {}
        foreach name $columns {
            set index [lsearch -exact $names $name]
            if {$index < 0} { error "$path has no column $name (columns: $names)" }
            lappend indices $index
        }

        # Tcl takes nan, inf and hex as numbers, and 010 as octal, so a row may hold only the characters of %e
        # numbers and no number may start with 0 and a digit.
        set number 1
        foreach line [lrange $lines 1 end] {
            incr number
            if {[string trim $line] eq ""} continue
            if {![regexp {^[-+0-9.eE \t\r]*$} $line] || [regexp {(^|\s)[-+]?0[0-9]} $line]
                    || [llength $line] != [llength $names]} {
                error "$path line $number is garbled: '[string trim $line]'"
            }
            foreach field $line {
                if {![string is double -strict $field]} { error "$path line $number: '$field' is not a number" }
            }
            foreach name $columns index $indices { lappend column($name) [lindex $line $index] }
        }
        set scale [lindex $columns 0]
        if {![info exists column($scale)]} { error "$path holds no rows" }

        set previous [lindex $column($scale) 0]
        foreach t $column($scale) {
            if {$t < $previous} { error "$path: $scale goes back from $previous to $t" }
            set previous $t
        }
        return [array get column]
    }

    # falling and rising crossings of LEVEL, linear between rows
    proc crossings {times values level} {
        set falling {}
        set rising {}
        set t0 [lindex $times 0]
        set v0 [lindex $values 0]
        foreach t [lrange $times 1 end] v [lrange $values 1 end] {
            if {$v0 >= $level && $v < $level} {
                lappend falling [expr {$t0 + ($t - $t0) * ($v0 - $level) / ($v0 - $v)}]
            } elseif {$v0 < $level && $v >= $level} {
                lappend rising [expr {$t0 + ($t - $t0) * ($level - $v0) / ($v - $v0)}]
            }
            set t0 $t
            set v0 $v
        }
        return [list $falling $rising]
    }
}
