set base {flavour nfet w 0.84 l 0.15 nf 1 dummies {a 1 b 1}}
proc sw {args} { return [dict merge $::base $args] }

test switch-check-w-min-ok {a finger of 0.42 um (difftap.2) is accepted} -body {
    dict get [prim::switch::check [sw w 0.42 dummies {a 0 b 0}]] w
} -result 0.42

test switch-check-w-one-grid-under {a finger one grid (5 nm) under 0.42 um is refused} -body {
    refuses {prim::switch::check [sw w 0.415 dummies {a 0 b 0}]} "*under 0.42 um (difftap.2)*"
} -result 1

test switch-check-w-per-finger {w/nf one grid under the least finger width is refused} -body {
    refuses {prim::switch::check [sw w 1.67 nf 4 dummies {a 0 b 0}]} "*finger width*under 0.42*"
} -result 1

test switch-check-dummy-too-narrow {a half-size dummy under 0.42 um (w 0.83 um, one finger) is refused} -body {
    refuses {prim::switch::check [sw w 0.83 dummies {a 1 b 0}]} "*dummy finger*under 0.42*"
} -result 1

test switch-check-pfet-l-0.345 {a pfet at L 0.345 um is refused} -body {
    refuses {prim::switch::check [sw flavour pfet l 0.345]} "*under the least pfet length 0.35*"
} -result 1

test switch-check-pfet-l-0.35 {a pfet at L 0.35 um passes} -body {
    dict get [prim::switch::check [sw flavour pfet l 0.35]] l
} -result 0.35

test switch-check-nfet-l-0.145 {an nfet one grid under L 0.15 um is refused} -body {
    refuses {prim::switch::check [sw l 0.145]} "*under the least nfet length 0.15*"
} -result 1

test switch-check-l-odd-grid {an L of an odd number of grid steps (0.155 um) is refused} -body {
    refuses {prim::switch::check [sw l 0.155]} "*no multiple of 0.01 um*"
} -result 1

test switch-check-l-even-grid {an L of 0.16 um passes} -body {
    dict get [prim::switch::check [sw l 0.16]] l
} -result 0.16

test switch-check-dummy-2 {a dummy count of 2 on one side is refused} -body {
    refuses {prim::switch::check [sw dummies {a 2 b 1}]} "*side a*0 or 1*"
} -result 1

test switch-check-dummy-2-other-side {a dummy count of 2 on the other side is refused too} -body {
    refuses {prim::switch::check [sw dummies {a 1 b 2}]} "*side b*0 or 1*"
} -result 1

test switch-check-dummy-one-count {dummies given as one count, not per side, are refused} -body {
    refuses {prim::switch::check [sw dummies 2]} "*keys a and b*"
} -result 1

test switch-check-nokit {flavour nokit is refused} -body {
    refuses {prim::switch::check [sw flavour nokit]} "*unknown flavour 'nokit'*"
} -result 1

test switch-check-unknown-key {an unknown key is refused} -body {
    refuses {prim::switch::check [sw width 2.0]} "*unknown key 'width'*"
} -result 1

test switch-check-not-a-number {a width that is not a number is refused} -body {
    refuses {prim::switch::check [sw w 1.0u]} "*w = '1.0u' is not a number*"
} -result 1

test switch-check-nan {a width of NaN is refused} -body {
    refuses {prim::switch::check [sw w NaN]} "*not a number*"
} -result 1

test switch-check-nf-fraction {a fractional finger count is refused} -body {
    refuses {prim::switch::check [sw nf 1.5]} "*nf = 1.5 is not an integer*"
} -result 1

test switch-check-not-a-dict {a parameter list that is no dict is refused} -body {
    refuses {prim::switch::check {flavour nfet w}} "*not a dict*"
} -result 1

test switch-check-off-grid {a finger width off the 5 nm grid is refused} -body {
    refuses {prim::switch::check [sw w 0.843 dummies {a 0 b 0}]} "*off the 0.005 um grid*"
} -result 1

# netlists
foreach set {switch_min switch_mid switch_max} {
    test switch-netlist-$set "$set: one device a finger, each side's dummies sum to half the width" -body {
        lassign [prim::sets::get $set] prim p
        set p [prim::switch::check $p]
        set text [prim::switch::netlist $set $p]
        set main 0.0; set nmain 0
        array set dum {a 0.0 b 0.0}
        foreach line [devices $text] {
            set name [lindex $line 0]
            if {[string match XM* $name]} { incr nmain; set main [expr {$main + [devparam $line w]}] }
            if {[regexp {^XD([ab])} $name -> side]} {
                if {[lindex $line 1] ne $side || [lindex $line 3] ne $side || [lindex $line 2] ne "gn"} {
                    error "dummy $name is not tied to $side with its gate on gn: $line"
                }
                set dum($side) [expr {$dum($side) + [devparam $line w]}]
            }
        }
        set w [dict get $p w]
        set ok [expr {$nmain == [dict get $p nf] && abs($main - $w) < 1e-9}]
        foreach side {a b} {
            set want [expr {[dict get $p dummies $side] ? $w / 2.0 : 0.0}]
            if {abs($dum($side) - $want) > 1e-9} { set ok "side $side dummy width $dum($side), want $want" }
        }
        set ok
    } -result 1
}

# junctions
foreach set {switch_min switch_mid switch_max} {
    test switch-junction-area-$set "$set: ad + as and pd + ps summed over the devices give the drawn diffusion once" -body {
        lassign [prim::sets::get $set] prim p
        set p [prim::switch::check $p]
        set region_width [dict get [prim::switch::geometry] region_width]
        set nf [dict get $p nf]
        set wf [expr {double([dict get $p w]) / $nf}]
        # each island has a region more than fingers
        set islands [list $nf $wf]
        lassign [prim::switch::dummy_fingers $nf $wf] nfd wfd
        foreach side {a b} {
            if {[dict get $p dummies $side]} { lappend islands $nfd $wfd }
        }
        set area 0.0; set perimeter 0.0
        foreach {fingers finger_width} $islands {
            set regions [expr {$fingers + 1}]
            set area [expr {$area + $regions * $region_width * $finger_width}]
            set perimeter [expr {$perimeter + 2 * $regions * ($region_width + $finger_width)}]
        }
        set emitted_area 0.0; set emitted_perimeter 0.0
        foreach line [devices [prim::switch::netlist $set $p]] {
            set emitted_area [expr {$emitted_area + [devparam $line ad] + [devparam $line as]}]
            set emitted_perimeter [expr {$emitted_perimeter + [devparam $line pd] + [devparam $line ps]}]
        }
        expr {abs($emitted_area - $area) < 1e-9 && abs($emitted_perimeter - $perimeter) < 1e-9
              ? 1 : "emitted $emitted_area um^2 $emitted_perimeter um, drawn $area um^2 $perimeter um"}
    } -result 1
}

# 0.29 um regions: 0.84 x 0.29 = 0.2436 um^2 and 2 x (0.84 + 0.29) = 2.26 um for the switch, and for each
# half-width dummy 0.42 x 0.29 = 0.1218 um^2 and 2 x (0.42 + 0.29) = 1.42 um.
test switch-junction-one-finger {a one-finger switch with a dummy each side: every region is an end region,
    wholly its device's} -body {
    devices [prim::switch::netlist s {flavour nfet w 0.84 l 0.15 nf 1 dummies {a 1 b 1}}]
} -result [list \
    "XM0 a g b body sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26" \
    "XDa0 a gn a body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42" \
    "XDb0 b gn b body sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"]

# The middle region (b) of two 0.84 um fingers, 0.2436 um^2 and 2.26 um round, goes half to each finger.
test switch-junction-shared-half {two fingers: the shared region is split half and half, the end regions are whole} -body {
    lmap line [devices [prim::switch::netlist s {flavour nfet w 1.68 l 0.15 nf 2 dummies {a 0 b 0}}]] {
        lmap key {ad as pd ps} { devparam $line $key }
    }
} -result {{0.2436 0.1218 2.26 1.13} {0.1218 0.2436 1.13 2.26}}

test switch-junctions-garbled {the junction split refuses a row with one region, a zero width and a length that is
    no number} -body {
    list [refuses {prim::switch::junctions 0.42 {0.29}} "*two regions or more*"] \
        [refuses {prim::switch::junctions 0 {0.29 0.29}} "*'0' is no length*"] \
        [refuses {prim::switch::junctions 0.42 {0.29 x}} "*'x' is no length*"]
} -result {1 1 1}

# drawn against emitted
foreach set {switch_min switch_mid switch_max} {
    test switch-drawn-devices-$set "$set: Magic extracts as many devices, of the same w and l, as the netlist has" -body {
        lassign [prim::sets::get $set] prim p
        set mag [magic_build $set [file join $::scratch mag]]
        set drawn {}
        foreach line [magic_devices $mag] { lappend drawn [list [devparam $line w] [devparam $line l]] }
        set emitted {}
        foreach line [devices [prim::switch::netlist $set $p]] {
            lappend emitted [list [devparam $line w] [devparam $line l]]
        }
        expr {[lsort $drawn] eq [lsort $emitted] ? 1 : "drawn [lsort $drawn] emitted [lsort $emitted]"}
    } -result 1

    test switch-port-order-$set "$set: the port order of the built cell equals the subcircuit's" -body {
        lassign [prim::sets::get $set] prim p
        set mag [file join $::scratch mag $set.mag]
        if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
        list [mag_ports $mag] [subckt_ports [prim::switch::netlist $set $p]]
    } -result [list {a b g gn body} {a b g gn body}]

    # Magic gives a dummy, drain and source on one net, the whole net's area, so the dummies are left out.
    test switch-junction-drawn-$set "$set: Magic's extracted ad, as, pd and ps equal the emitted ones, finger by finger" -body {
        lassign [prim::sets::get $set] prim p
        set mag [file join $::scratch mag $set.mag]
        if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
        foreach {kind lines} [list drawn [magic_devices $mag] emitted [devices [prim::switch::netlist $set $p]]] {
            set $kind [lsort [lmap line [lsearch -all -inline -not -regexp $lines {^\S+ (\S+) \S+ \1 }] {
                lsort [lmap {area perimeter} {ad pd as ps} {
                    format "%.6f %.6f" [devparam $line $area] [devparam $line $perimeter]
                }]
            }]]
        }
        expr {[llength $drawn] == [dict get $p nf] && $drawn eq $emitted ? 1 : "drawn $drawn emitted $emitted"}
    } -result 1
}

test switch-build-unknown-set {prims/build.tcl refuses a set that does not exist (exit non-zero, no cell)} -body {
    refuses {magic_build nosuchset [file join $::scratch mag]} "*magic build of nosuchset failed*"
} -result 1

test switch-netlist-unknown-set {prims/netlist.tcl refuses a set that does not exist} -body {
    set rc [catch {exec tclsh [file join $::root prims netlist.tcl] nosuchset 2>@1} out]
    list $rc [string match "*no parameter set named 'nosuchset'*" $out]
} -result {1 1}

test switch-mag-ports-garbled {reading ports from a garbled .mag fails} -body {
    set f [file join $::scratch garbled.mag]
    set fh [open $f w]; puts $fh "magic\ntech sky130A\n<< metal1 >>\nrect 0 0 10"; close $fh
    refuses {mag_ports $f} "no port in*"
} -result 1
