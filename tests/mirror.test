source [file join $::test_dir mosrow.tcl]

set mbase {flavour nfet w 0.84 l 0.15 nf 2 ratio 2}
proc mi {args} { return [dict merge $::mbase $args] }

test mirror-check-w-min-ok {fingers of 0.42 um (difftap.2) are accepted} -body {
    dict get [prim::mirror::check [mi w 0.84]] w
} -result 0.84

test mirror-check-w-one-grid-under {fingers one grid (5 nm) under 0.42 um are refused} -body {
    refuses {prim::mirror::check [mi w 0.83]} "mirror: finger width*0.415 um is under 0.42 um (difftap.2)*"
} -result 1

test mirror-check-pfet-l-0.345 {a pfet mirror at L 0.345 um is refused} -body {
    refuses {prim::mirror::check [mi flavour pfet l 0.345]} "mirror: l = 0.345 um is under the least pfet length 0.35*"
} -result 1

test mirror-check-pfet-l-0.35 {a pfet mirror at L 0.35 um is accepted} -body {
    dict get [prim::mirror::check [mi flavour pfet l 0.35]] l
} -result 0.35

test mirror-check-nfet-l-0.145 {an nfet mirror one grid under L 0.15 um is refused} -body {
    refuses {prim::mirror::check [mi l 0.145]} "mirror: l = 0.145 um is under the least nfet length 0.15*"
} -result 1

test mirror-check-ratio-0 {ratio 0 is refused} -body {
    refuses {prim::mirror::check [mi ratio 0]} "mirror: ratio = '0' is not an integer >= 1"
} -result 1

test mirror-check-ratio-1.5 {ratio 1.5 is refused} -body {
    refuses {prim::mirror::check [mi ratio 1.5]} "mirror: ratio = '1.5' is not an integer >= 1"
} -result 1

test mirror-check-ratio-not-a-number {a ratio that is not a number is refused} -body {
    refuses {prim::mirror::check [mi ratio two]} "mirror: ratio = 'two' is not an integer >= 1"
} -result 1

test mirror-check-ratio-1 {ratio 1 with four reference fingers is accepted} -body {
    dict get [prim::mirror::check [mi w 1.68 nf 4 ratio 1]] ratio
} -result 1

test mirror-check-nf-odd {an odd reference finger count is refused} -body {
    refuses {prim::mirror::check [mi w 1.26 nf 3]} "mirror: nf = 3 is odd*"
} -result 1

test mirror-check-no-centroid {two reference fingers at ratio 1 or 3 are refused (odd groups on both sides)} -body {
    list [refuses {prim::mirror::check [mi ratio 1]} "mirror: nf = 2 with ratio 1:*no symmetric order*"] \
        [refuses {prim::mirror::check [mi ratio 3]} "mirror: nf = 2 with ratio 3:*no symmetric order*"]
} -result {1 1}

test mirror-check-nf-fraction {a fractional finger count is refused} -body {
    refuses {prim::mirror::check [mi nf 2.5]} "mirror: nf = 2.5 is not an integer*"
} -result 1

test mirror-check-nokit {flavour nokit is refused} -body {
    refuses {prim::mirror::check [mi flavour nokit]} "mirror: unknown flavour 'nokit'*"
} -result 1

test mirror-check-unknown-key {an unknown key is refused} -body {
    refuses {prim::mirror::check [mi gain 2]} "mirror: unknown key 'gain'*"
} -result 1

test mirror-check-not-a-number {a width that is not a number is refused} -body {
    refuses {prim::mirror::check [mi w 0.84u]} "mirror: w = '0.84u' is not a number*"
} -result 1

test mirror-check-not-a-dict {a parameter list that is no dict is refused} -body {
    refuses {prim::mirror::check {flavour nfet w}} "mirror: parameters are not a dict*"
} -result 1

test mirror-check-off-grid {a finger width off the 5 nm grid is refused} -body {
    refuses {prim::mirror::check [mi w 0.842]} "mirror: finger width*off the 0.005 um grid*"
} -result 1

test mirror-check-l-odd-grid {a pfet mirror at l 0.355 um, an odd number of grid steps, is refused} -body {
    refuses {prim::mirror::check [mi flavour pfet l 0.355]} "mirror: l = 0.355 um is no multiple of 0.01 um*"
} -result 1

# group order
test mirror-order-both-orders {one reference group and two output groups centre the reference, counts given in either order} -body {
    list [prim::mosrow::order {ref 1 out 2}] [prim::mosrow::order {out 2 ref 1}]
} -result {{out ref out} {out ref out}}

test mirror-order-spread {two reference groups among eight output groups are spread over each half} -body {
    prim::mirror::pattern [mi w 1.68 nf 4 ratio 4]
} -result DOOOORROOOOOOOORROOOOD

# netlists
foreach set {mirror_min mirror_mid mirror_max} {
    test mirror-netlist-$set "$set: one device a finger, the output ratio times the reference's width, two dummies on s alone" -body {
        lassign [prim::sets::get $set] prim p
        set p [prim::mirror::check $p]
        array set device_width {R 0.0 O 0.0}
        array set count {R 0 O 0 DUM 0}
        array set nets {R {ref ref s body} O {out ref s body} DUM {s s s body}}
        set bad {}
        foreach line [devices [prim::mirror::netlist $set $p]] {
            if {![regexp {^X(R|O|DUM)\d+$} [lindex $line 0] -> kind]} { lappend bad "unknown device $line"; continue }
            incr count($kind)
            if {abs([devparam $line l] - [dict get $p l]) > 1e-9} { lappend bad "l on $line" }
            if {[lrange $line 1 4] ne $nets($kind)} { lappend bad "$kind on the wrong nets: $line" }
            if {$kind ne "DUM"} { set device_width($kind) [expr {$device_width($kind) + [devparam $line w]}] }
        }
        set nf [dict get $p nf]; set ratio [dict get $p ratio]; set w [dict get $p w]
        if {$count(R) != $nf || $count(O) != $ratio * $nf || $count(DUM) != 2} { lappend bad "counts [array get count]" }
        if {abs($device_width(R) - $w) > 1e-9 || abs($device_width(O) - $ratio * $w) > 1e-9} { lappend bad "widths [array get device_width]" }
        expr {[llength $bad] ? $bad : 1}
    } -result 1
}

# junctions
foreach set {mirror_min mirror_mid mirror_max} {
    test mirror-junction-area-$set "$set: ad + as and pd + ps summed over the devices give the drawn diffusion once" -body {
        lassign [prim::sets::get $set] prim p
        set p [prim::mirror::check $p]
        set wf [expr {double([dict get $p w]) / [dict get $p nf]}]
        same_totals [junction_totals [prim::mirror::netlist $set $p]] \
            [row_diffusion [prim::mirror::pattern $p] $wf [dict get $p l]]
    } -result 1
}

# common centroid
foreach set {mirror_min mirror_mid mirror_max} {
    test mirror-plan-centroid-$set "$set: in the finger plan reference and output centre on the same x" -body {
        lassign [prim::sets::get $set] prim p
        set fingers [prim::mirror::fingers $p]
        set c [centroids $fingers]
        list [expr {[centroid_offset $fingers ref out] < 1e-9}] [expr {abs([dict get $c ref] - [dict get $c dummy]) < 1e-9}]
    } -result {1 1}
}

test mirror-centroid-detects {the centroid helper reports the offset of an output group placed off centre (ROO)} -body {
    set l 1.0
    set pitch [expr {[dict get [prim::switch::geometry] region_width] + $l}]
    set fingers [prim::mosrow::fingers {ref out out} $l]
    # the reference centres on its one group, the output between its two
    list [format %.4f [centroid_offset $fingers ref out]] [format %.4f [expr {3 * $pitch}]]
} -result {3.8700 3.8700}

proc mirror_device {gate t1 t2} {
    set terms [lsort [list $t1 $t2]]
    if {$gate eq "s" && $terms eq {s s}} { return dummy }
    if {$gate eq "ref" && $terms eq {ref s}} { return ref }
    if {$gate eq "ref" && $terms eq {out s}} { return out }
    return "unknown($gate $t1 $t2)"
}

foreach set {mirror_min mirror_mid mirror_max} {
    test mirror-drawn-centroid-$set "$set: Magic's extracted fingers stand where the plan puts them, so both devices centre on one x" -body {
        lassign [prim::sets::get $set] prim p
        set drawn [drawn_fingers $set mirror_device [dict get $p l]]
        list [same_places [prim::mirror::fingers $p] $drawn] [expr {[centroid_offset $drawn ref out] < 0.001}]
    } -result {1 1}

    test mirror-drawn-devices-$set "$set: Magic extracts as many devices, of the same w and l, as the netlist has, dummies included" -body {
        drawn_against_emitted mirror $set
    } -result 1

    test mirror-port-order-$set "$set: the port order of the built cell equals the subcircuit's" -body {
        port_order mirror $set
    } -result 1

    test mirror-junction-drawn-$set "$set: Magic's extracted ad, as, pd and ps equal the emitted ones, device by device,
        for the devices with drain and source apart" -body {
        junctions_against_drawn mirror $set
    } -result 1
}
