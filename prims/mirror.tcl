namespace eval prim::mirror {
    namespace path ::prim

    proc ports {} { return {ref out s body} }

    # flavour  nfet or pfet (the lvt devices)
    # w        total width of the reference, um; every finger is w/nf wide
    # l        channel length, um
    # nf       fingers of the reference, even
    # ratio    output to reference, a whole number; the output has ratio x nf fingers
    proc defaults {} {
        return {flavour nfet w 0.84 l 0.15 nf 2 ratio 2}
    }

    proc check {params} {
        set p [merge mirror [defaults] $params]
        prim::mosrow::check_fet mirror $p
        set nf [dict get $p nf]; set ratio [dict get $p ratio]
        if {![string is integer -strict $ratio] || $ratio < 1} { error "mirror: ratio = '$ratio' is not an integer >= 1" }
        if {$nf % 2} { error "mirror: nf = $nf is odd (fingers come in two-finger groups around a drain)" }
        if {[catch {order_of $nf $ratio} msg]} {
            error "mirror: nf = $nf with ratio $ratio: $msg; take nf a multiple of 4 or an even ratio"
        }
        return $p
    }

    proc order_of {nf ratio} {
        return [prim::mosrow::order [dict create ref [expr {$nf / 2}] out [expr {$ratio * $nf / 2}]]]
    }

    proc order {params} {
        set p [check $params]
        return [order_of [dict get $p nf] [dict get $p ratio]]
    }

    proc fingers {params} {
        set p [check $params]
        return [prim::mosrow::fingers [order $p] [dict get $p l]]
    }

    proc pattern {params} { return [prim::mosrow::pattern [order $params] {ref R out O}] }

    proc netlist {name params} {
        set p [check $params]
        set nf [dict get $p nf]; set ratio [dict get $p ratio]
        set fingers {}
        for {set i 0} {$i < $nf} {incr i} { lappend fingers XR$i ref {ref ref s} }
        for {set i 0} {$i < $ratio * $nf} {incr i} { lappend fingers XO$i out {out ref s} }
        set summary "w=[dict get $p w] l=[dict get $p l] nf=$nf ratio=$ratio, fingers [pattern $p]"
        return [prim::mosrow::subckt $name mirror [ports] $p $summary [order $p] $fingers]
    }

    proc draw {params} {
        set p [check $params]
        set row [prim::mosrow::draw $p [order $p] {ref out}]

        # The reference is diode connected: a riser at the right end joins both gate lines to its drain bus.
        lassign [dict get $row gate.ref] x0 y0 x1 top
        lassign [dict get $row drain.ref] x0 bottom x1 y1
        rect m2 [expr {$x1 - [dict get [prim::switch::geometry] line_height]}] $bottom $x1 $top

        prim::mosrow::pins $row [ports] {drain.ref drain.out s body}
    }
}
