source [file join [file dirname [file dirname [file normalize [info script]]]] checks parasitics.tcl]

namespace eval sizing::boosted {
    # the boosted node's nets; out and cb rise with the input from hold to track, so the slope of vgs against
    # vin does not see their coupling, and ct to cb is the boot capacitor's own
    variable node {g ct}
    variable following {out cb}
    variable plates {ct cb}

    # n-well to substrate, F per um^2: the kit's Magic extraction takes defaultareacap nwell 120 aF/um^2
    variable nwell_f_um2 120e-18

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
}
