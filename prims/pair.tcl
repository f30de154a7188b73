namespace eval prim::pair {
    namespace path ::prim

    proc ports {} { return {g1 g2 d1 d2 s body} }

    # flavour  nfet or pfet (the lvt devices)
    # w        total width of each device, um
    # l        channel length, um
    # nf       fingers of each device, a multiple of 4
    proc defaults {} {
        return {flavour nfet w 1.68 l 0.15 nf 4}
    }

    proc check {params} {
        set p [merge pair [defaults] $params]
        prim::mosrow::check_fet pair $p
        set nf [dict get $p nf]
        # Fingers come in two-finger groups around a drain, and a symmetric order needs an even number of
        # groups of each device.
        if {$nf % 4} { error "pair: nf = $nf is not a multiple of 4 (two-finger groups, an even number per device)" }
        return $p
    }

    proc order {params} {
        set p [check $params]
        set groups [expr {[dict get $p nf] / 2}]
        return [prim::mosrow::order [dict create 1 $groups 2 $groups]]
    }

    proc fingers {params} {
        set p [check $params]
        return [prim::mosrow::fingers [order $p] [dict get $p l]]
    }

    proc pattern {params} { return [prim::mosrow::pattern [order $params] {1 A 2 B}] }

    proc netlist {name params} {
        set p [check $params]
        set fingers {}
        foreach k {1 2} letter {A B} {
            for {set i 0} {$i < [dict get $p nf]} {incr i} { lappend fingers X$letter$i $k [list d$k g$k s] }
        }
        set summary "w=[dict get $p w] l=[dict get $p l] nf=[dict get $p nf], fingers [pattern $p]"
        return [prim::mosrow::subckt $name pair [ports] $p $summary [order $p] $fingers]
    }

    proc draw {params} {
        set p [check $params]
        set row [prim::mosrow::draw $p [order $p] {1 2}]
        prim::mosrow::pins $row [ports] {gate.1 gate.2 drain.1 drain.2 s body}
    }
}
