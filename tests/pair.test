source [file join $::test_dir mosrow.tcl]

set pbase {flavour nfet w 1.68 l 0.15 nf 4}
proc pr {args} { return [dict merge $::pbase $args] }

test pair-check-w-min-ok {fingers of 0.42 um (difftap.2) are accepted} -body {
    dict get [prim::pair::check [pr w 1.68]] w
} -result 1.68

test pair-check-w-one-grid-under {fingers one grid (5 nm) under 0.42 um are refused} -body {
    refuses {prim::pair::check [pr w 1.66]} "pair: finger width*0.415 um is under 0.42 um (difftap.2)*"
} -result 1

test pair-check-pfet-l-0.345 {a pfet pair at L 0.345 um is refused} -body {
    refuses {prim::pair::check [pr flavour pfet l 0.345]} "pair: l = 0.345 um is under the least pfet length 0.35*"
} -result 1

test pair-check-pfet-l-0.35 {a pfet pair at L 0.35 um is accepted} -body {
    dict get [prim::pair::check [pr flavour pfet l 0.35]] l
} -result 0.35

test pair-check-nfet-l-0.145 {an nfet pair one grid under L 0.15 um is refused} -body {
    refuses {prim::pair::check [pr l 0.145]} "pair: l = 0.145 um is under the least nfet length 0.15*"
} -result 1

test pair-check-nf-2 {two fingers a device are refused (one group each, no common centroid)} -body {
    refuses {prim::pair::check [pr w 0.84 nf 2]} "pair: nf = 2 is not a multiple of 4*"
} -result 1

test pair-check-nf-6 {six fingers a device are refused} -body {
    refuses {prim::pair::check [pr w 2.52 nf 6]} "pair: nf = 6 is not a multiple of 4*"
} -result 1

test pair-check-nf-8 {eight fingers a device are accepted} -body {
    dict get [prim::pair::check [pr w 3.36 nf 8]] nf
} -result 8

test pair-check-nf-0 {no finger is refused} -body {
    refuses {prim::pair::check [pr nf 0]} "pair: nf = 0 is not an integer >= 1*"
} -result 1

test pair-check-nf-fraction {a fractional finger count is refused} -body {
    refuses {prim::pair::check [pr nf 4.5]} "pair: nf = 4.5 is not an integer*"
} -result 1

test pair-check-nokit {flavour nokit is refused} -body {
    refuses {prim::pair::check [pr flavour nokit]} "pair: unknown flavour 'nokit'*"
} -result 1

test pair-check-unknown-key {an unknown key is refused} -body {
    refuses {prim::pair::check [pr ratio 2]} "pair: unknown key 'ratio'*"
} -result 1

test pair-check-not-a-number {a width that is not a number is refused} -body {
    refuses {prim::pair::check [pr w 1.68u]} "pair: w = '1.68u' is not a number*"
} -result 1

test pair-check-not-a-dict {a parameter list that is no dict is refused} -body {
    refuses {prim::pair::check {flavour nfet w}} "pair: parameters are not a dict*"
} -result 1

test pair-check-finger-off-grid {a finger width off the 5 nm grid is refused} -body {
    refuses {prim::pair::check [pr w 1.684]} "pair: finger width*off the 0.005 um grid*"
} -result 1

test pair-check-l-off-grid {a length off the 5 nm grid is refused} -body {
    refuses {prim::pair::check [pr l 0.152]} "pair: l = 0.152 um is off the 0.005 um grid*"
} -result 1

test pair-check-l-odd-grid {l 0.155 um, an odd number of grid steps, is refused} -body {
    refuses {prim::pair::check [pr l 0.155]} "pair: l = 0.155 um is no multiple of 0.01 um*"
} -result 1

test pair-check-l-0.16 {l 0.16 um, the next length up, is accepted} -body {
    dict get [prim::pair::check [pr l 0.16]] l
} -result 0.16

# group order
test pair-order-4 {four fingers a device give AABBBBAA} -body {
    prim::pair::pattern [pr]
} -result DAABBBBAAD

test pair-order-8 {eight fingers a device give AABBAABBBBAABBAA} -body {
    prim::pair::pattern [pr w 3.36 nf 8]
} -result DAABBAABBBBAABBAAD

test pair-order-odd-both-orders {two odd group counts are refused, given in either order} -body {
    list [refuses {prim::mosrow::order {1 1 2 3}} "*odd number of two-finger groups*"] \
        [refuses {prim::mosrow::order {2 3 1 1}} "*odd number of two-finger groups*"]
} -result {1 1}

test pair-order-garbled {a group count that is no dict, or a count under 1, is refused} -body {
    list [refuses {prim::mosrow::order {1 2 2}} "need a dict*"] [refuses {prim::mosrow::order {1 0 2 2}} "device 1 has '0' groups*"] \
        [refuses {prim::mosrow::order {}} "need a dict*"]
} -result {1 1 1}

# netlists
foreach set {pair_min pair_mid pair_max} {
    test pair-netlist-$set "$set: one device a finger, each device's fingers sum to w, two dummies on s alone" -body {
        lassign [prim::sets::get $set] prim p
        set p [prim::pair::check $p]
        array set device_width {A 0.0 B 0.0}
        array set count {A 0 B 0 DUM 0}
        set bad {}
        foreach line [devices [prim::pair::netlist $set $p]] {
            if {![regexp {^X(A|B|DUM)\d+$} [lindex $line 0] -> kind]} { lappend bad "unknown device $line"; continue }
            incr count($kind)
            if {abs([devparam $line l] - [dict get $p l]) > 1e-9} { lappend bad "l on $line" }
            if {$kind eq "DUM"} {
                if {[lrange $line 1 4] ne {s s s body}} { lappend bad "dummy not shorted to s: $line" }
                continue
            }
            set k [expr {$kind eq "A" ? 1 : 2}]
            if {[lrange $line 1 4] ne [list d$k g$k s body]} { lappend bad "device $kind on the wrong nets: $line" }
            set device_width($kind) [expr {$device_width($kind) + [devparam $line w]}]
        }
        foreach kind {A B} {
            if {$count($kind) != [dict get $p nf]} { lappend bad "$count($kind) fingers of $kind" }
            if {abs($device_width($kind) - [dict get $p w]) > 1e-9} { lappend bad "$kind is $device_width($kind) um wide" }
        }
        if {$count(DUM) != 2} { lappend bad "$count(DUM) dummies" }
        expr {[llength $bad] ? $bad : 1}
    } -result 1
}

# junctions
foreach set {pair_min pair_mid pair_max} {
    test pair-junction-area-$set "$set: ad + as and pd + ps summed over the devices give the drawn diffusion once" -body {
        lassign [prim::sets::get $set] prim p
        set p [prim::pair::check $p]
        set wf [expr {double([dict get $p w]) / [dict get $p nf]}]
        same_totals [junction_totals [prim::pair::netlist $set $p]] \
            [row_diffusion [prim::pair::pattern $p] $wf [dict get $p l]]
    } -result 1
}

test pair-junction-seam-half {pair_min: the source where the left dummy meets the first group, 0.30 um long with the
    seam, goes half to the dummy and half to the finger} -body {
    lassign [prim::sets::get pair_min] prim p
    set lines [devices [prim::pair::netlist pair_min $p]]
    set dummy [lsearch -inline -index 0 $lines XDUM0]
    set finger [lsearch -inline -index 0 $lines XA0]
    list [prim::mosrow::seam 0.15] [devparam $dummy as] [devparam $dummy ps] [devparam $finger as] [devparam $finger ps]
} -result {0.01 0.063 0.72 0.063 0.72}

test pair-junction-fingers-mismatch {a netlist with fewer or more fingers of a device than the row is refused} -body {
    set p [prim::pair::check {}]
    set ports [prim::pair::ports]
    set order [prim::pair::order $p]
    set fingers {}
    foreach k {1 2} { foreach i {0 1 2 3} { lappend fingers X$k$i $k [list d$k g$k s] } }
    list [refuses {prim::mosrow::subckt t pair $ports $p x $order [lrange $fingers 3 end]} "*row has 1 more fingers of 1*"] \
        [refuses {prim::mosrow::subckt t pair $ports $p x $order [concat $fingers {X25 2 {d2 g2 s}}]} \
            "*netlist has more fingers of 2*"]
} -result {1 1}

# common centroid
foreach set {pair_min pair_mid pair_max} {
    test pair-plan-centroid-$set "$set: in the finger plan both devices centre on the same x" -body {
        lassign [prim::sets::get $set] prim p
        set fingers [prim::pair::fingers $p]
        set c [centroids $fingers]
        list [expr {[centroid_offset $fingers 1 2] < 1e-9}] \
            [expr {abs([dict get $c 1] - [dict get $c dummy]) < 1e-9}] [llength $fingers]
    } -result [list 1 1 [expr {2 * [dict get [lindex [prim::sets::get $set] 1] nf] + 2}]]
}

test pair-centroid-detects {the centroid helper reports the offset of a plan that is not interleaved (AABB)} -body {
    set l 0.15
    set fingers [prim::mosrow::fingers {1 2} $l]
    set pitch [expr {[dict get [prim::switch::geometry] region_width] + $l}]
    set want [expr {2 * $pitch + [prim::mosrow::seam $l]}]
    list [format %.4f [centroid_offset $fingers 1 2]] [format %.4f $want] \
        [centroid_offset {{A 0} {A 1} {B 2} {B 3}} A B]
} -result {0.8900 0.8900 2.0}

test pair-centroid-garbled {the centroid helper refuses a plan with no finger of a device, or a finger with no place} -body {
    list [refuses {centroid_offset {{A 0} {A 1}} A B} "no finger of B*"] [refuses {centroids {{A}}} "*has no position"] \
        [refuses {centroids {}} "no finger*"]
} -result {1 1 1}

proc pair_device {gate t1 t2} {
    switch -- $gate {
        g1 { return 1 }
        g2 { return 2 }
        s { if {$t1 eq "s" && $t2 eq "s"} { return dummy } }
    }
    return "unknown($gate $t1 $t2)"
}

foreach set {pair_min pair_mid pair_max} {
    test pair-drawn-centroid-$set "$set: Magic's extracted fingers stand where the plan puts them, so both devices centre on one x" -body {
        lassign [prim::sets::get $set] prim p
        set drawn [drawn_fingers $set pair_device [dict get $p l]]
        list [same_places [prim::pair::fingers $p] $drawn] [expr {[centroid_offset $drawn 1 2] < 0.001}]
    } -result {1 1}

    test pair-drawn-devices-$set "$set: Magic extracts as many devices, of the same w and l, as the netlist has, dummies included" -body {
        drawn_against_emitted pair $set
    } -result 1

    test pair-port-order-$set "$set: the port order of the built cell equals the subcircuit's" -body {
        port_order pair $set
    } -result 1

    test pair-junction-drawn-$set "$set: Magic's extracted ad, as, pd and ps equal the emitted ones, device by device,
        for the devices with drain and source apart" -body {
        junctions_against_drawn pair $set
    } -result 1
}

test pair-ext-fets-garbled {reading transistors from a .ext file with none fails} -body {
    set f [file join $::scratch garbled-fets.ext]
    set fh [open $f w]; puts $fh "timestamp 0\nversion 8.3\ntech sky130A\nnode \"a\" 0 0 0 0 m1"; close $fh
    refuses {ext_fets $f} "no transistor in*"
} -result 1
