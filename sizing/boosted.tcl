namespace eval sizing::boosted {
    # the boosted node's nets; out and cb rise with the input from hold to track, so the slope of vgs against
    # vin does not see their coupling, and ct to cb is the boot capacitor's own
    variable node {g ct}
    variable following {out cb}
    variable plates {ct cb}

    # n-well to substrate, F per um^2: the kit's Magic extraction takes defaultareacap nwell 120 aF/um^2
    variable nwell_f_um2 120e-18

    proc value {word} {
        if {![regexp -nocase {^([-+]?[0-9]*\.?[0-9]+(?:e[-+]?[0-9]+)?)(meg|[fpnumak]?)$} $word -> number suffix]} {
            error "boosted: '$word' is not a SPICE number"
        }
        set scale [dict get {"" 1 f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 a 1e-18 k 1e3 meg 1e6} [string tolower $suffix]]
        return [expr {$number * $scale}]
    }

    # Magic's pieces of a net under rc are NET__LABEL...
    proc base {net} { return [lindex [split [string map {__ \x01} $net] \x01] 0] }

    # capacitors of an extracted netlist as a dict of sorted base-net pairs to F
    proc capacitors {text} {
        set out [dict create]
        set n 0
        foreach line [split $text \n] {
            incr n
            if {![regexp -nocase {^c} $line]} continue
            set words [regexp -all -inline {\S+} $line]
            if {[llength $words] != 4} { error "boosted: line $n is no two-terminal capacitor: '$line'" }
            lassign $words name a b v
            set pair [lsort [list [base $a] [base $b]]]
            if {[lindex $pair 0] eq [lindex $pair 1]} continue
            dict set out $pair [expr {[expr {[dict exists $out $pair] ? [dict get $out $pair] : 0.0}] + [value $v]}]
        }
        if {![dict size $out]} { error "boosted: the netlist holds no capacitor" }
        return $out
    }

    # The boosted node's wiring, F, by what the net at its far end does from hold to track: fixed for a net that
    # keeps its level or moves by a constant (vss, vdd, hold, in), which loads the boost like ground; following
    # for out and cb; boost for ct to cb, which adds to C_B; and by net. Coupling inside the node is left out.
    proc wiring {caps} {
        variable node
        variable following
        variable plates
        set out [dict create fixed 0.0 following 0.0 boost 0.0 by [dict create]]
        set seen {}
        dict for {pair c} $caps {
            set inside [lmap net $pair {expr {$net in $node}}]
            if {[lindex $inside 0] && [lindex $inside 1]} continue
            if {![lindex $inside 0] && ![lindex $inside 1]} continue
            set other [lindex $pair [expr {[lindex $inside 0] ? 1 : 0}]]
            foreach net $pair { if {$net in $node} { lappend seen $net } }
            dict set out by $other [expr {([dict exists $out by $other] ? [dict get $out by $other] : 0.0) + $c}]
            if {$pair eq [lsort $plates]} {
                set kind boost
            } elseif {$other in $following} {
                set kind following
            } else {
                set kind fixed
            }
            dict set out $kind [expr {[dict get $out $kind] + $c}]
        }
        foreach net $node {
            if {$net ni $seen} { error "boosted: no capacitor touches net $net; is it labelled in the layout?" }
        }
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

    # nwell area of a saved .mag cell, um^2; the rectangles must not overlap
    proc nwell_area {text} {
        if {![regexp -line {^magscale (\d+) (\d+)$} $text -> a b]} { error "boosted: the layout has no magscale line" }
        set unit [expr {0.01 * $a / $b}]
        set area 0.0
        set section ""
        set rects {}
        foreach line [split $text \n] {
            if {[regexp {^<< (\S+) >>$} $line -> section]} continue
            if {$section ne "nwell" || ![string match "rect *" $line]} continue
            lassign [lrange $line 1 end] x0 y0 x1 y1
            foreach r $rects {
                lassign $r a0 b0 a1 b1
                if {min($x1, $a1) > max($x0, $a0) && min($y1, $b1) > max($y0, $b0)} {
                    error "boosted: nwell rectangles overlap"
                }
            }
            lappend rects [list $x0 $y0 $x1 $y1]
            set area [expr {$area + ($x1 - $x0) * ($y1 - $y0) * $unit * $unit}]
        }
        if {$area <= 0} { error "boosted: the layout holds no nwell" }
        return $area
    }

    proc read_file {path} {
        if {![file readable $path]} { error "boosted: cannot read $path" }
        set fh [open $path]; set text [read $fh]; close $fh
        return $text
    }
}
