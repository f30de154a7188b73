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
