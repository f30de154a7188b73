namespace eval prim::guardring {
    namespace path ::prim

    # Makes namespace prim::NAME with the procs of a primitive, each taking the ring's kind first.
    proc define {name kind} {
        dict set kind name $name
        namespace eval ::prim::$name {}
        foreach command {ports defaults check netlist draw around} {
            proc ::prim::${name}::$command {args} "::prim::guardring::$command [list $kind] {*}\$args"
        }
    }

    proc ports {kind {params {}}} {
        set p [check $kind $params]
        if {[dict get $p device] eq "none"} { return {body} }
        return {d g s body}
    }

    # inner_width   clear opening inside the tap band, um
    # inner_height  clear opening inside the tap band, um
    # ring_width    width of the tap band, um
    # device        none, or {w W l L} for one test transistor at the centre, um
    proc defaults {kind} {
        return [dict create inner_width 2.0 inner_height 2.0 ring_width [least_width] device none]
    }

    # one contact row with its enclosures
    proc least_width {} {
        return [snapup [expr {max([r licon.1] + 2 * [r licon.5a], [r ct.1] + 2 * [r met1.4])}]]
    }

    # The band's metal1 is as wide as its tap and may pass 3 um, so the wide-metal spacing is kept against
    # the metal inside. The li band stands licon.5a inside the tap edge.
    proc clearance {} {
        return [snapup [expr {max([r difftap.3], [r difftap.11], [r licon.9] + [r psdm.5a],
                                  [r li.3] - [r licon.5a], [r met1.3b])}]]
    }

    proc check {kind params} {
        set name [dict get $kind name]
        set p [merge $name [defaults $kind] $params]
        foreach k {inner_width inner_height ring_width} {
            set x [dict get $p $k]
            if {![isnum $x]} { error "$name: $k = '$x' is not a number" }
            if {![ongrid $x]} { error "$name: $k = $x um is off the [r grid] um grid" }
        }
        set band [dict get $p ring_width]
        if {$band < [least_width] - 1e-9} {
            error "$name: ring_width = $band um is under the least [least_width] um (licon.1 + 2 licon.5a)"
        }
        set device [dict get $p device]
        set need {0.0 0.0}
        if {$device ne "none"} {
            set flavour [dict get $kind flavour]
            if {[catch {dict size $device}] || [lsort [dict keys $device]] ne {l w}} {
                error "$name: device must be none or a dict {w W l L}, got '$device'"
            }
            dict for {k x} $device {
                if {![isnum $x]} { error "$name: device $k = '$x' is not a number" }
                if {![ongrid $x]} { error "$name: device $k = $x um is off the [r grid] um grid" }
            }
            set w [dict get $device w]; set l [dict get $device l]
            if {$w < [r difftap.2] - 1e-9} {
                error "$name: device w = $w um is under [r difftap.2] um (difftap.2)"
            }
            if {$l < $::prim::lmin($flavour) - 1e-9} {
                error "$name: device l = $l um is under the least $flavour length $::prim::lmin($flavour) um"
            }
            lassign [device_box $w $l] x0 y0 x1 y1
            set need [list [expr {$x1 - $x0}] [expr {$y1 - $y0}]]
        }
        set c [clearance]
        foreach k {inner_width inner_height} size $need {
            set least [expr {$size + 2 * $c}]
            if {[dict get $p $k] < $least - 1e-9} {
                error "$name: $k = [dict get $p $k] um is under the least [format %g [snap $least]] um\
                    ([expr {$device eq "none" ? "twice" : "the device and twice"}] the clearance of $c um)"
            }
        }
        if {$device ne "none"} {
            set rule [dict get $kind latchup]
            set reach [expr {min([dict get $p inner_width], [dict get $p inner_height]) / 2.0}]
            if {$reach > [r $rule] + 1e-9} {
                error "$name: the device at the centre lies [num $reach] um from the tap, over [r $rule] um ($rule)"
            }
        }
        return $p
    }

    proc netlist {kind name params} {
        set p [check $kind $params]
        set device [dict get $p device]
        set out [format "* %s: %s band %g um, opening %g x %g um, device %s\n" $name [dict get $kind name] \
            [dict get $p ring_width] [dict get $p inner_width] [dict get $p inner_height] $device]
        append out "* written by prims/guardring.tcl (prim::guardring::netlist) from prims/sets.tcl\n"
        append out ".subckt $name [ports $kind $p]\n"
        if {$device ne "none"} {
            set model [prim::switch::model [dict get $kind flavour]]
            append out "XM0 d g s body $model [device_sizes [dict get $device w] [dict get $device l]]\n"
        }
        append out ".ends $name\n"
        return $out
    }

    # instance parameters of the test device, one finger with a region each side
    proc device_sizes {w l} {
        set region_width [dict get [prim::switch::geometry] region_width]
        return [prim::switch::sizes $w $l {*}[lindex [prim::switch::junctions $w [list $region_width $region_width]] 0]]
    }

    # bbox of the test device as device draws it: drain line above, source line below, gate pad on the right
    proc device_box {w l} {
        set g [prim::switch::geometry]
        set region [dict get $g region_width]
        set xs [expr {$region / 2.0}]
        set xd [expr {1.5 * $region + $l}]
        set reach [expr {max([r via.1a] / 2.0 + [r met2.5], [r via.1a] / 2.0 + [r via.4a])}]
        set riser [expr {[r via.1a] / 2.0 + [r via.5a]}]
        set x0 [expr {min(0.0, $xs - $reach)}]
        set x1 [expr {max(2 * $region + $l, $xd + $reach, $xd + [r licon.1] / 2.0 + [r li.5])}]
        set y0 [expr {-[dict get $g bus_y] - $riser}]
        set y1 [expr {$w + [dict get $g bus_y] + $riser}]
        return [lmap v [list $x0 $y0 $x1 $y1] {snap $v}]
    }

    proc device {flavour w l} {
        set layers [dict get {nfet {ndiff ndiffc nfetlvt} pfet {pdiff pdiffc pfetlvt}} $flavour]
        set bus [dict get [prim::switch::geometry] bus_y]
        set ytop [expr {$w + $bus}]
        set m [prim::switch::island 0.0 1 $w $l {*}$layers {up down} top $ytop [expr {-$bus}]]
        foreach xp [dict get $m pads] { prim::switch::gate_via $xp [dict get $m yc] }
        return [dict create \
            d [prim::switch::line2 $ytop [dict get $m ups]] \
            g [prim::switch::line2 [dict get $m yc] [dict get $m pads] 0] \
            s [prim::switch::line2 [expr {-$bus}] [dict get $m downs]]]
    }

    # four side rects of the frame between an outer box and an opening
    proc frame {x0 y0 x1 y1 ox0 oy0 ox1 oy1} {
        return [list \
            [list $x0 $y0 $x1 $oy0] [list $x0 $oy1 $x1 $y1] \
            [list $x0 $oy0 $ox0 $oy1] [list $ox1 $oy0 $x1 $oy1]]
    }

    # Draws the closed band round the opening and returns its metal1 outline.
    proc band {kind ox0 oy0 ox1 oy1 width} {
        set x0 [expr {$ox0 - $width}]; set y0 [expr {$oy0 - $width}]
        set x1 [expr {$ox1 + $width}]; set y1 [expr {$oy1 + $width}]
        set a [r licon.5a]
        foreach side [frame $x0 $y0 $x1 $y1 $ox0 $oy0 $ox1 $oy1] {
            rect [dict get $kind tap] {*}$side
            rect m1 {*}$side
        }
        foreach side [frame [expr {$x0 + $a}] [expr {$y0 + $a}] [expr {$x1 - $a}] [expr {$y1 - $a}] \
                          [expr {$ox0 - $a}] [expr {$oy0 - $a}] [expr {$ox1 + $a}] [expr {$oy1 + $a}]] {
            rect li {*}$side
        }

        # Contact rows of the bottom and top sides run to licon.7 from the outer corner; those of the left
        # and right sides stop short of them by the larger of the licon and mcon spacings.
        set tip [expr {max([r licon.7], $a + [r li.5])}]
        set gap [expr {max([r licon.2], [r ct.2])}]
        set rows [list \
            [list [expr {$x0 + $tip}] [expr {$y0 + $a}] [expr {$x1 - $tip}] [expr {$oy0 - $a}]] \
            [list [expr {$x0 + $tip}] [expr {$oy1 + $a}] [expr {$x1 - $tip}] [expr {$y1 - $a}]] \
            [list [expr {$x0 + $a}] [expr {$oy0 - $a + $gap}] [expr {$ox0 - $a}] [expr {$oy1 + $a - $gap}]] \
            [list [expr {$ox1 + $a}] [expr {$oy0 - $a + $gap}] [expr {$x1 - $a}] [expr {$oy1 + $a - $gap}]]]
        foreach row $rows {
            rect [dict get $kind contact] {*}$row
            rect mcon {*}$row
        }

        if {[dict get $kind well] ne ""} {
            set e [r difftap.10]
            rect [dict get $kind well] [expr {$x0 - $e}] [expr {$y0 - $e}] [expr {$x1 + $e}] [expr {$y1 + $e}]
        }
        return [list $x0 $y0 $x1 $y1]
    }

    proc draw {kind params} {
        set p [check $kind $params]
        set device [dict get $p device]
        set width [dict get $p inner_width]; set height [dict get $p inner_height]
        set box {0.0 0.0 0.0 0.0}
        if {$device ne "none"} {
            set lines [device [dict get $kind flavour] [dict get $device w] [dict get $device l]]
            set box [device_box [dict get $device w] [dict get $device l]]
        }
        # The opening is centred on the device to the grid; any odd grid step goes to the right or top.
        lassign $box bx0 by0 bx1 by1
        set g [r grid]
        set ox0 [expr {$bx0 - floor(($width - ($bx1 - $bx0)) / $g / 2.0 + 1e-6) * $g}]
        set oy0 [expr {$by0 - floor(($height - ($by1 - $by0)) / $g / 2.0 + 1e-6) * $g}]
        set outline [band $kind $ox0 $oy0 [expr {$ox0 + $width}] [expr {$oy0 + $height}] [dict get $p ring_width]]

        # ports
        set index 1
        if {$device ne "none"} {
            foreach port {d g s} {
                pin $port $index m2 {*}[dict get $lines $port]
                incr index
            }
        }
        lassign $outline x0 y0 x1 y1
        pin body $index m1 $x0 $y0 $x1 $oy0
    }

    proc around {kind x0 y0 x1 y1 params} {
        set name [dict get $kind name]
        set p [merge $name [defaults $kind] $params]
        foreach k {inner_width inner_height device} {
            if {[dict exists $params $k]} { error "$name: around takes no $k; the box sets the opening" }
        }
        set c [clearance]
        set ox0 [expr {[snap $x0] - $c}]; set oy0 [expr {[snap $y0] - $c}]
        set ox1 [expr {[snap $x1] + $c}]; set oy1 [expr {[snap $y1] + $c}]
        dict set p inner_width [snap [expr {$ox1 - $ox0}]]
        dict set p inner_height [snap [expr {$oy1 - $oy0}]]
        set p [check $kind $p]
        return [band $kind $ox0 $oy0 $ox1 $oy1 [dict get $p ring_width]]
    }
}
