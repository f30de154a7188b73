set cbase {caps 2 units 2 w 2.0 l 2.0}
proc ca {args} { return [dict merge $::cbase $args] }

test caparray-check-min-ok {2 capacitors of 2 units of 2.0 x 2.0 um are accepted} -body {
    dict get [prim::caparray::check [ca]] w
} -result 2.0

test caparray-check-one-cap {one capacitor is refused (an array interleaves two or more)} -body {
    refuses {prim::caparray::check [ca caps 1]} "*caps = 1 is not an integer >= 2*"
} -result 1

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
        set drawn {}
        foreach line [magic_devices $mag] { lappend drawn [list [lindex $line 1] [lindex $line 2] [devparam $line w] [devparam $line l]] }
        set emitted {}
        foreach line [devices [prim::caparray::netlist $set $p]] {
            lappend emitted [list [lindex $line 1] [lindex $line 2] [devparam $line w] [devparam $line l]]
        }
        expr {[lsort $drawn] eq [lsort $emitted] ? 1 : "drawn [lsort $drawn] emitted [lsort $emitted]"}
    } -result 1

    test caparray-port-order-$set "$set: the port order of the built cell equals the subcircuit's" -body {
        lassign [prim::sets::get $set] prim p
        set mag [file join $::scratch mag $set.mag]
        if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
        set a [mag_ports $mag]; set b [subckt_ports [prim::caparray::netlist $set $p]]
        expr {$a eq $b ? 1 : "layout {$a} subcircuit {$b}"}
    } -result 1
}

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
    catch {exec ngspice -b $deck 2>@1} out
    if {![regexp {c1_ff = (\S+)} $out -> c1] || ![regexp {c2_ff = (\S+)} $out -> c2] \
        || ![string is double -strict $c1] || ![string is double -strict $c2]} { error "no capacitance from ngspice: [string range $out end-400 end]" }
    set c1 [expr {$c1 * 1e15}]; set c2 [expr {$c2 * 1e15}]
    list [expr {abs($c1 - 60.0) <= 0.6}] [expr {abs($c2 - 60.0) <= 0.6}] \
         [expr {abs($c1 - $hand) <= 0.01 * $hand}] [expr {abs($c2 - $hand) <= 0.01 * $hand}]
} -result {1 1 1 1}
