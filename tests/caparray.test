set cbase {caps 2 units 2 w 2.0 l 2.0}
proc ca {args} { return [dict merge $::cbase $args] }

test caparray-check-min-ok {2 capacitors of 2 units of 2.0 x 2.0 um are accepted} -body {
    dict get [prim::caparray::check [ca]] w
} -result 2.0

test caparray-check-zero-caps {no capacitor is refused} -body {
    refuses {prim::caparray::check [ca caps 0]} "*caps = 0 is not an integer >= 1*"
} -result 1

test caparray-check-negative-caps {a negative capacitor count is refused} -body {
    refuses {prim::caparray::check [ca caps -1]} "*caps = -1 is not an integer >= 1*"
} -result 1

test caparray-check-fractional-caps {a capacitor count that is no integer is refused} -body {
    refuses {prim::caparray::check [ca caps 1.5]} "*caps = 1.5 is not an integer >= 1*"
} -result 1

test caparray-check-one-cap {one capacitor is accepted, on ports t1 b1 dum, with every unit in it} -body {
    set p [prim::caparray::check [ca caps 1 units 4]]
    set plan [prim::caparray::plan $p]
    list [dict get $p caps] [subckt_ports [prim::caparray::netlist one $p]] \
        [lsort -unique [concat {*}[dict get $plan cap]]] [llength [concat {*}[dict get $plan cap]]]
} -result {1 {t1 b1 dum} 1 4}

test caparray-check-odd-units {an odd unit count is refused (units go in centre-symmetric pairs)} -body {
    refuses {prim::caparray::check [ca units 3]} "*units = 3 is not an even integer >= 2*"
} -result 1

test caparray-check-zero-units {no units is refused} -body {
    refuses {prim::caparray::check [ca units 0]} "*units = 0*"
} -result 1

test caparray-check-w-one-grid-under {a unit one grid under 2.0 um wide is refused} -body {
    refuses {prim::caparray::check [ca w 1.995]} "*w = 1.995 um is under the least MIM unit side 2.0 um*"
} -result 1

test caparray-check-l-one-grid-under {a unit one grid under 2.0 um long is refused} -body {
    refuses {prim::caparray::check [ca l 1.995]} "*l = 1.995 um is under*"
} -result 1

test caparray-check-off-grid {a unit side off the 5 nm grid is refused} -body {
    refuses {prim::caparray::check [ca w 2.003]} "*off the 0.005 um grid*"
} -result 1

test caparray-check-unknown-key {an unknown key is refused} -body {
    refuses {prim::caparray::check [ca rows 4]} "*unknown key 'rows'*"
} -result 1

test caparray-check-not-a-number {a side that is not a number is refused} -body {
    refuses {prim::caparray::check [ca w 2u]} "*w = '2u' is not a number*"
} -result 1

test caparray-check-not-a-dict {a parameter list that is no dict is refused} -body {
    refuses {prim::caparray::check {caps 2 units}} "*not a dict*"
} -result 1

# centroids
proc plan_centroids {plan} {
    set sum {}
    set r 0
    foreach row [dict get $plan cap] {
        set c 0
        foreach k $row {
            dict update sum $k s { if {![info exists s]} { set s {0 0 0} }; lassign $s n x y; set s [list [incr n] [expr {$x + $c}] [expr {$y + $r}]] }
            incr c
        }
        incr r
    }
    set out {}
    dict for {k s} $sum { lassign $s n x y; dict set out $k [list [expr {double($x) / $n}] [expr {double($y) / $n}] $n] }
    return $out
}

foreach set {caparray_min caparray_mid caparray_max} {
    test caparray-plan-centroid-$set "$set: every capacitor has its units' centroid at the array centre" -body {
        lassign [prim::sets::get $set] prim p
        set plan [prim::caparray::plan $p]
        set cx [expr {([dict get $plan cols] - 1) / 2.0}]; set cy [expr {([dict get $plan rows] - 1) / 2.0}]
        set bad {}
        dict for {k c} [plan_centroids $plan] {
            lassign $c x y n
            if {abs($x - $cx) > 1e-9 || abs($y - $cy) > 1e-9 || $n != [dict get $p units]} { lappend bad "cap $k at $x,$y with $n units" }
        }
        expr {[llength $bad] ? $bad : 1}
    } -result 1
}

test caparray-plan-centroid-detects {the centroid helper sees a plan whose capacitors are not interleaved} -body {
    set c [plan_centroids {rows 2 cols 2 cap {{1 1} {2 2}}}]
    list [dict get $c 1] [dict get $c 2]
} -result {{0.5 0.0 2} {0.5 1.0 2}}

proc drawn_as_emitted {mag name p} {
    set drawn {}
    foreach line [magic_devices $mag] { lappend drawn [list [lindex $line 1] [lindex $line 2] [devparam $line w] [devparam $line l]] }
    set emitted {}
    foreach line [devices [prim::caparray::netlist $name $p]] {
        lappend emitted [list [lindex $line 1] [lindex $line 2] [devparam $line w] [devparam $line l]]
    }
    expr {[lsort $drawn] eq [lsort $emitted] ? 1 : "drawn [lsort $drawn] emitted [lsort $emitted]"}
}

proc ext_caps {ext} {
    set fh [open $ext]; set text [read $fh]; close $fh
    set out {}
    foreach line [split $text \n] {
        if {![string match "device *sky130_fd_pr__cap_mim_m3_1*" $line]} continue
        # the second quoted name is the top plate
        set f [regexp -all -inline {\S+} $line]
        set names [regexp -all -inline {"[^"]*"} $line]
        if {[llength $names] < 3} { error "too few terminals on '$line'" }
        set top [string trim [lindex $names 1] {"}]
        lappend out [list $top [lindex $f 3] [lindex $f 4]]
    }
    if {![llength $out]} { error "no MIM capacitor in $ext" }
    return $out
}

foreach set {caparray_min caparray_mid caparray_max} {
    test caparray-drawn-centroid-$set "$set: in the drawn layout each capacitor's units centre on the dummy ring's centre" -body {
        lassign [prim::sets::get $set] prim p
        set mag [magic_build $set [file join $::scratch mag]]
        magic_devices $mag
        set units [ext_caps [file join $::scratch ext-$set $set.ext]]
        set sum {}
        foreach u $units {
            lassign $u net x y
            dict update sum $net s { if {![info exists s]} { set s {0 0 0} }; lassign $s n sx sy; set s [list [incr n] [expr {$sx + $x}] [expr {$sy + $y}]] }
        }
        lassign [dict get $sum dum] n sx sy
        set cx [expr {double($sx) / $n}]; set cy [expr {double($sy) / $n}]
        set bad {}
        for {set k 1} {$k <= [dict get $p caps]} {incr k} {
            if {![dict exists $sum t$k]} { lappend bad "no units on t$k"; continue }
            lassign [dict get $sum t$k] n sx sy
            # one internal unit of slack
            if {abs($sx / double($n) - $cx) > 1 || abs($sy / double($n) - $cy) > 1} { lappend bad "t$k centroid [expr {$sx / double($n)}],[expr {$sy / double($n)}] against $cx,$cy" }
        }
        expr {[llength $bad] ? $bad : 1}
    } -result 1

    test caparray-drawn-devices-$set "$set: Magic extracts as many capacitors, of the same w and l, on the same plates, as the netlist has" -body {
        lassign [prim::sets::get $set] prim p
        set mag [file join $::scratch mag $set.mag]
        if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
        drawn_as_emitted $mag $set $p
    } -result 1

    test caparray-port-order-$set "$set: the port order of the built cell equals the subcircuit's" -body {
        lassign [prim::sets::get $set] prim p
        set mag [file join $::scratch mag $set.mag]
        if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
        set a [mag_ports $mag]; set b [subckt_ports [prim::caparray::netlist $set $p]]
        expr {$a eq $b ? 1 : "layout {$a} subcircuit {$b}"}
    } -result 1
}

# A case that is no set is built from a copy of prims/ whose sets.tcl names it, because build.tcl takes a set
# name. magic_build finds build.tcl under ::root, so ::root names the copy for that one call.
proc case_build {name params} {
    set copy [file join $::scratch root-$name]
    file delete -force $copy
    file mkdir $copy
    file copy [file join $::root prims] $copy
    set fh [open [file join $copy prims sets.tcl] a]
    puts $fh [list set prim::sets::set($name) [list caparray $params]]
    close $fh
    set root $::root
    set ::root $copy
    try {
        return [magic_build $name [file join $::scratch mag]]
    } finally {
        set ::root $root
    }
}

# Magic's full rules on the .mag; a file that is no layout, or a cell with no paint, fails.
proc drc_count {mag} {
    if {![file exists $mag]} { error "no layout $mag" }
    set fh [open $mag]; set first [gets $fh]; close $fh
    if {$first ne "magic"} { error "$mag is not a Magic layout" }
    set name [file rootname [file tail $mag]]
    set script [file join $::scratch drc-$name.tcl]
    set fh [open $script w]
    puts $fh "drc off\naddpath [list [file dirname $mag]]\nload [list $name]\nselect top cell\nselect area"
    puts $fh "puts \"drc_layers: \[llength \[lindex \[what -list\] 0\]\]\"\ndrc style drc(full)\ndrc on\ndrc check\ndrc catchup"
    puts $fh "puts \"drc_count: \[drc list count total\]\"\nquit -noprompt"
    close $fh
    catch {exec magic -dnull -noconsole -rcfile [magicrc] $script < /dev/null 2>@1} out
    if {![regexp -line {^drc_layers: (\d+)$} $out -> layers]} { error "magic gave no layer count for $name: [string range $out end-600 end]" }
    if {!$layers} { error "$name has no paint" }
    if {![regexp -line {^drc_count: (\d+)$} $out -> n]} { error "magic gave no DRC count for $name: [string range $out end-600 end]" }
    return $n
}

# the boot capacitor as sized, and as the boot_cap_fifth fault cuts it
set cases {
    caparray_boot       {caps 1 units 4 w 7.0 l 7.0}
    caparray_boot_fifth {caps 1 units 2 w 4.37 l 4.37}
}

test caparray-boot-fF {caparray_boot is 408.98 fF by the model, caparray_boot_fifth 81.72 fF} -body {
    lmap name {caparray_boot caparray_boot_fifth} { format %.2f [prim::caparray::cap_fF [dict get $cases $name]] }
} -result {408.98 81.72}

dict for {name p} $cases {
    test caparray-case-drc-$name "$name: Magic's full rules find no error in the built cell" -body {
        set mag [case_build $name $p]
        drc_count $mag
    } -result 0

    test caparray-case-devices-$name "$name: Magic extracts as many capacitors, of the same w and l, on the same plates, as the netlist has" -body {
        set mag [file join $::scratch mag $name.mag]
        if {![file exists $mag]} { set mag [case_build $name $p] }
        drawn_as_emitted $mag $name $p
    } -result 1

    test caparray-case-port-order-$name "$name: the port order of the built cell is t1 b1 dum, as in the subcircuit" -body {
        set mag [file join $::scratch mag $name.mag]
        if {![file exists $mag]} { set mag [case_build $name $p] }
        list [mag_ports $mag] [subckt_ports [prim::caparray::netlist $name $p]]
    } -result {{t1 b1 dum} {t1 b1 dum}}
}

test caparray-drc-count-detects {the DRC count sees two metal3 squares 0.1 um apart} -body {
    set mag [file join $::scratch drc_close.mag]
    set fh [open $mag w]
    puts $fh "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< metal3 >>\nrect 0 0 200 200\nrect 220 0 420 200\n<< end >>"
    close $fh
    expr {[drc_count $mag] > 0}
} -result 1

test caparray-drc-count-missing {a DRC count of a layout that does not exist fails} -body {
    refuses {drc_count [file join $::scratch no_such_cell.mag]} "no layout *"
} -result 1

test caparray-drc-count-garbled {a DRC count of a file that is no layout fails} -body {
    set mag [file join $::scratch drc_garbled.mag]
    set fh [open $mag w]; puts $fh "* not a layout\nC1 a b 1f\n.end"; close $fh
    refuses {drc_count $mag} "*is not a Magic layout"
} -result 1

test caparray-drc-count-no-paint {a DRC count of a cell with no paint fails} -body {
    set mag [file join $::scratch drc_bare.mag]
    set fh [open $mag w]; puts $fh "magic\ntech sky130A\nmagscale 1 2\ntimestamp 0\n<< end >>"; close $fh
    refuses {drc_count $mag} "*has no paint"
} -result 1

test caparray-ext-caps-garbled {reading capacitors from a .ext file with none fails} -body {
    set f [file join $::scratch garbled.ext]
    set fh [open $f w]; puts $fh "timestamp 0\nversion 8.3\ntech sky130A\nnode \"a\" 0 0 0 0 m1"; close $fh
    refuses {ext_caps $f} "no MIM capacitor in*"
} -result 1

# hand figure 4 x 2 fF/um2 x (2.59 + 0.15)^2 um2 = 60.06 fF
test caparray-mid-60fF-by-ngspice {caparray_mid: each capacitor is 60 fF within 1 % in ngspice (kit model, tt)} -body {
    lassign [prim::sets::get caparray_mid] prim p
    set hand [prim::caparray::cap_fF $p]
    set nl [file join $::scratch caparray_mid.spice]
    set fh [open $nl w]; puts -nonewline $fh [prim::caparray::netlist caparray_mid $p]; close $fh
    set deck [file join $::scratch caparray_mid_ac.sp]
    set fh [open $deck w]
    puts $fh "* caparray_mid: capacitance of each holding capacitor by a 1 MHz ac run"
    puts $fh ".lib [file join $::env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice] tt"
    puts $fh ".include $nl"
    puts $fh "x1 t1 0 t2 0 0 caparray_mid"
    puts $fh "v1 t1 0 dc 0 ac 1\nv2 t2 0 dc 0 ac 1"
    puts $fh ".ac lin 1 1meg 1meg\n.control\nrun"
    puts $fh "let c1 = abs(imag(i(v1))) / (2 * 3.141592653589793 * 1e6)\nlet c2 = abs(imag(i(v2))) / (2 * 3.141592653589793 * 1e6)"
    puts $fh "echo \"c1_ff = \$&c1\"\necho \"c2_ff = \$&c2\"\n.endc\n.end"
    close $fh
    catch {exec env OMP_NUM_THREADS=1 ngspice -b $deck 2>@1} out
    if {![regexp {c1_ff = (\S+)} $out -> c1] || ![regexp {c2_ff = (\S+)} $out -> c2] \
        || ![string is double -strict $c1] || ![string is double -strict $c2]} { error "no capacitance from ngspice: [string range $out end-400 end]" }
    set c1 [expr {$c1 * 1e15}]; set c2 [expr {$c2 * 1e15}]
    list [expr {abs($c1 - 60.0) <= 0.6}] [expr {abs($c2 - 60.0) <= 0.6}] \
         [expr {abs($c1 - $hand) <= 0.01 * $hand}] [expr {abs($c2 - $hand) <= 0.01 * $hand}]
} -result {1 1 1 1}
