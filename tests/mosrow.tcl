# mean x of each device's fingers, from a plan of {device x} pairs
proc centroids {fingers} {
    set sum {}
    foreach finger $fingers {
        lassign $finger device x
        if {![string is double -strict $x]} { error "finger '$finger' has no position" }
        dict update sum $device s {
            if {![info exists s]} { set s {0 0.0} }
            lassign $s n total
            set s [list [incr n] [expr {$total + $x}]]
        }
    }
    if {![dict size $sum]} { error "no finger in the plan" }
    return [dict map {device s} $sum { lassign $s n total; expr {$total / $n} }]
}

proc centroid_offset {fingers a b} {
    set c [centroids $fingers]
    foreach device [list $a $b] {
        if {![dict exists $c $device]} { error "no finger of $device in the plan" }
    }
    return [expr {abs([dict get $c $a] - [dict get $c $b])}]
}

# transistors of a .ext file as {gate t1 t2 x l w}, in the file's units; x is the channel's left edge
proc ext_fets {ext} {
    set fh [open $ext]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text \n] {
        if {![string match "device msubckt sky130_fd_pr__?fet_01v8_lvt *" $line]} continue
        set f [regexp -all -inline {\S+} $line]
        set names [lmap n [regexp -all -inline {"[^"]*"} $line] { string trim $n {"} }]
        if {[llength $names] < 4 || ![regexp {l=(\d+)} $line -> l] || ![regexp {w=(\d+)} $line -> w]} {
            error "cannot read the transistor '$line'"
        }
        lappend out [list [lindex $names 1] [lindex $names 2] [lindex $names 3] [lindex $f 3] $l $w]
    }
    if {![llength $out]} { error "no transistor in $ext" }
    return $out
}

# The drawn fingers of SET as {device x_um}, x the channel's centre. Classify is a command that takes gate, t1
# and t2 and names the device.
proc drawn_fingers {set classify l_um} {
    set mag [file join $::scratch mag $set.mag]
    if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
    magic_devices $mag
    set out {}
    foreach fet [ext_fets [file join $::scratch ext-$set $set.ext]] {
        lassign $fet gate t1 t2 x l
        set um [expr {double($l_um) / $l}]
        lappend out [list [{*}$classify $gate $t1 $t2] [expr {$x * $um + $l_um / 2.0}]]
    }
    return $out
}

# 1 where every device has its fingers at the same places in both plans, to 1 nm
proc same_places {plan drawn} {
    set a {}; set b {}
    foreach f $plan { dict lappend a [lindex $f 0] [lindex $f 1] }
    foreach f $drawn { dict lappend b [lindex $f 0] [lindex $f 1] }
    if {[lsort [dict keys $a]] ne [lsort [dict keys $b]]} { return "devices [dict keys $a] planned, [dict keys $b] drawn" }
    dict for {device xs} $a {
        set ys [lsort -real [dict get $b $device]]
        set xs [lsort -real $xs]
        if {[llength $xs] != [llength $ys]} { return "$device: [llength $xs] fingers planned, [llength $ys] drawn" }
        foreach x $xs y $ys {
            if {abs($x - $y) > 0.001} { return "$device: finger planned at $x um, drawn at $y um" }
        }
    }
    return 1
}

# Magic keeps the shorted dummies that LVS drops, so every emitted device is compared.
proc drawn_against_emitted {prim set} {
    lassign [prim::sets::get $set] name p
    set mag [file join $::scratch mag $set.mag]
    if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
    set drawn [lsort [lmap line [magic_devices $mag] { list [devparam $line w] [devparam $line l] }]]
    set emitted [lsort [lmap line [devices [prim::${prim}::netlist $set $p]] { list [devparam $line w] [devparam $line l] }]]
    expr {$drawn eq $emitted ? 1 : "drawn $drawn emitted $emitted"}
}

proc port_order {prim set} {
    lassign [prim::sets::get $set] name p
    set mag [file join $::scratch mag $set.mag]
    if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
    set a [mag_ports $mag]; set b [subckt_ports [prim::${prim}::netlist $set $p]]
    expr {$a eq $b ? 1 : "layout {$a} subcircuit {$b}"}
}

# sums of ad + as and of pd + ps over the devices of a subcircuit, um^2 and um
proc junction_totals {text} {
    set area 0.0; set perimeter 0.0
    foreach line [devices $text] {
        set area [expr {$area + [devparam $line ad] + [devparam $line as]}]
        set perimeter [expr {$perimeter + [devparam $line pd] + [devparam $line ps]}]
    }
    return [list $area $perimeter]
}

# Diffusion of a row as drawn, {area perimeter} in um^2 and um, from its finger pattern (DAABBBBAAD): a region
# more than fingers, each region_width long, and the seam added where two islands (runs of one letter) meet.
proc row_diffusion {pattern wf l} {
    set region_width [dict get [prim::switch::geometry] region_width]
    set regions [expr {[string length $pattern] + 1}]
    set meets 0
    for {set i 1} {$i < [string length $pattern]} {incr i} {
        if {[string index $pattern $i] ne [string index $pattern $i-1]} { incr meets }
    }
    set length [expr {$regions * $region_width + $meets * [prim::mosrow::seam $l]}]
    return [list [expr {$length * $wf}] [expr {2 * ($length + $regions * $wf)}]]
}

proc same_totals {got want} {
    foreach a $got b $want {
        if {abs($a - $b) > 1e-9} { return "emitted $got, drawn $want" }
    }
    return 1
}

# Each device's junctions as {w {drain source}}, both sides {area perimeter} in sorted order, for the devices
# whose drain and source are on two nets: Magic gives a device with both on one net the whole net's area.
proc junction_pairs {lines} {
    set out {}
    foreach line $lines {
        if {[lindex $line 1] eq [lindex $line 3]} continue
        set sides {}
        foreach {area perimeter} {ad pd as ps} {
            lappend sides [list [format %.6f [devparam $line $area]] [format %.6f [devparam $line $perimeter]]]
        }
        lappend out [list [format %.4f [devparam $line w]] [lsort $sides]]
    }
    return [lsort $out]
}

proc junctions_against_drawn {prim set} {
    lassign [prim::sets::get $set] name p
    set mag [file join $::scratch mag $set.mag]
    if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
    set drawn [junction_pairs [magic_devices $mag]]
    set emitted [junction_pairs [devices [prim::${prim}::netlist $set $p]]]
    if {![llength $drawn]} { return "Magic extracted no device with drain and source apart" }
    expr {$drawn eq $emitted ? 1 : "drawn $drawn emitted $emitted"}
}
