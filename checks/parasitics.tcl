namespace eval parasitics {
    proc value {word} {
        if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumak]?)$} $word -> number suffix]} {
            error "'$word' is not a SPICE number"
        }
        set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18 k 1e3 meg 1e6} [string tolower $suffix]]
        return [expr {$number * $scale}]
    }

    # Magic's pieces of a net under rc are NET__LABEL...
    proc base {net} { return [lindex [split [string map {__ \x01} $net] \x01] 0] }

    # capacitors of an extracted netlist as a dict of sorted base-net pairs to F; one inside a net is left out
    proc capacitors {text} {
        set out [dict create]
        set n 0
        foreach line [split $text \n] {
            incr n
            if {![regexp -nocase {^c} $line]} continue
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 4} { error "line $n is no two-terminal capacitor: '$line'" }
            lassign $words name a b v
            set pair [lsort [list [base $a] [base $b]]]
            if {[lindex $pair 0] eq [lindex $pair 1]} continue
            if {[catch {value $v} c]} { error "line $n: $c" }
            dict set out $pair [expr {([dict exists $out $pair] ? [dict get $out $pair] : 0.0) + $c}]
        }
        if {![dict size $out]} { error "the netlist holds no capacitor" }
        return $out
    }

    # every net's capacitance to all others, F
    proc totals {caps} {
        set out [dict create]
        dict for {pair c} $caps {
            foreach net $pair { dict set out $net [expr {([dict exists $out $net] ? [dict get $out $net] : 0.0) + $c}] }
        }
        return $out
    }

    proc read_file {path} {
        if {![file isfile $path] || ![file readable $path]} { error "cannot read $path" }
        set fh [open $path]; set text [read $fh]; close $fh
        return $text
    }
}
