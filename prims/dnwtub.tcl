namespace eval prim::dnwtub {
    namespace path ::prim

    # inner_width   clear opening inside the P+ tap loop, x, um
    # inner_height  clear opening inside the P+ tap loop, y, um
    # device        none, or {w W l L}: one nfet_01v8_lvt finger at the centre, um
    proc defaults {} {
        return {inner_width 1.27 inner_height 2.46 device {w 0.42 l 0.15}}
    }

    proc ports {params} {
        set p [check $params]
        if {[dict get $p device] eq "none"} { return {pwell ring} }
        return {d g s pwell ring}
    }

    # tap band, one contact wide
    proc band {} { return [expr {[r licon.1] + 2 * [r licon.5c]}] }

    # the device's diffusion width, and how far its m1 risers reach above and below the diffusion, um
    proc extent {device} {
        set g [prim::switch::geometry]
        set width [expr {2 * [dict get $g region_width] + [dict get $device l]}]
        set reach [expr {[dict get $g bus_y] + [r via.1a] / 2.0 + [r via.5a]}]
        return [list $width $reach]
    }

    # The diffusion keeps difftap.3 from the P+ tap in x and the m1 risers keep met1.2 from its strap in y. An
    # empty tub is bounded by nwell.2a across the n-well's hole.
    proc least {device} {
        if {$device eq "none"} {
            set s [snapup [expr {[r nwell.2a] - 2 * ([band] + [r difftap.11])}]]
            return [list $s $s "nwell.2a across the n-well hole"]
        }
        lassign [extent $device] width reach
        return [list [snapup [expr {$width + 2 * [r difftap.3]}]] \
            [snapup [expr {[dict get $device w] + 2 * ($reach + [r met1.2])}]] "the device and its clearances"]
    }

    # lower left corner of the opening, the device's diffusion starting at 0 0
    proc origin {p} {
        set device [dict get $p device]
        if {$device eq "none"} { return {0.0 0.0} }
        lassign [extent $device] width
        return [list [expr {-[snap [expr {([dict get $p inner_width] - $width) / 2.0}]]}] \
            [expr {-[snap [expr {([dict get $p inner_height] - [dict get $device w]) / 2.0}]]}]]
    }

    # greatest of min(x - a, b - x) over lo <= x <= hi
    proc farthest {lo hi a b} {
        set x [expr {min(max(($a + $b) / 2.0, $lo), $hi)}]
        return [expr {min($x - $a, $b - $x)}]
    }

    # How far the device's n diffusion reaches from the nearest P+ tap contact cut, um. Magic centres the cuts in
    # the band's contact row, which puts them licon.5c inside its inner edge.
    proc tap_distance {p} {
        set device [dict get $p device]
        set l [dict get $device l]
        lassign [extent $device] width
        lassign [origin $p] ox0 oy0
        set ox1 [expr {$ox0 + [dict get $p inner_width]}]; set oy1 [expr {$oy0 + [dict get $p inner_height]}]
        set region [expr {($width - $l) / 2.0}]
        set fx [expr {max([farthest 0.0 $region $ox0 $ox1], [farthest [expr {$region + $l}] $width $ox0 $ox1])}]
        set fy [farthest 0.0 [dict get $device w] $oy0 $oy1]
        return [expr {min($fx, $fy) + [r licon.5c]}]
    }

    proc check {params} {
        set p [merge dnwtub [defaults] $params]
        foreach k {inner_width inner_height} {
            set x [dict get $p $k]
            if {![isnum $x]} { error "dnwtub: $k = '$x' is not a number" }
            if {![ongrid $x]} { error "dnwtub: $k = $x um is off the [r grid] um grid" }
        }
        set device [dict get $p device]
        if {$device ne "none"} {
            if {[catch {dict size $device}] || [lsort [dict keys $device]] ne {l w}} {
                error "dnwtub: device must be none or a dict {w W l L}, got '$device'"
            }
            foreach k {w l} {
                set x [dict get $device $k]
                if {![isnum $x]} { error "dnwtub: device $k = '$x' is not a number" }
                if {![ongrid $x]} { error "dnwtub: device $k = $x um is off the [r grid] um grid" }
            }
            if {[dict get $device l] < $::prim::lmin(nfet) - 1e-9} {
                error "dnwtub: device l = [dict get $device l] um is under the least nfet length $::prim::lmin(nfet) um"
            }
            if {[dict get $device w] < [r difftap.2] - 1e-9} {
                error "dnwtub: device w = [dict get $device w] um is under [r difftap.2] um (difftap.2)"
            }
        }
        lassign [least $device] wmin hmin why
        foreach k {inner_width inner_height} least [list $wmin $hmin] {
            if {[dict get $p $k] < $least - 1e-9} {
                error "dnwtub: $k = [dict get $p $k] um is under the least opening of [format %g $least] um ($why)"
            }
        }
        if {$device ne "none"} {
            set d [tap_distance $p]
            if {$d > $::prim::lu_reach + 1e-9} {
                error "dnwtub: the device's diffusion lies [format %.4g $d] um from the P+ tap contacts, over\
                    $::prim::lu_reach um (LU.2.1)"
            }
        }
        return $p
    }

    proc netlist {name params} {
        set p [check $params]
        set device [dict get $p device]
        set out "* $name: dnwtub opening [num [dict get $p inner_width]] x [num [dict get $p inner_height]] um,\
            device {$device}\n"
        append out "* written by prims/dnwtub.tcl (prim::dnwtub::netlist) from prims/sets.tcl\n"
        append out ".subckt $name [ports $p]\n"
        if {$device ne "none"} {
            append out [format "XM0 d g s pwell %s %s\n" [prim::switch::model nfet] \
                [prim::guardring::device_sizes [dict get $device w] [dict get $device l]]]
        }
        append out ".ends $name\n"
        return $out
    }

    proc frame {layer x0 y0 x1 y1 width} {
        set inner [list [expr {$x0 + $width}] [expr {$y0 + $width}] [expr {$x1 - $width}] [expr {$y1 - $width}]]
        foreach side [prim::guardring::frame $x0 $y0 $x1 $y1 {*}$inner] { rect $layer {*}$side }
    }

    # a closed tap loop with its outer edge at x0 y0 x1 y1, strapped on li and m1; returns its left side
    proc tap_loop {tap tapc x0 y0 x1 y1} {
        set t [band]
        prim::guardring::band [dict create tap $tap contact $tapc well {}] \
            [expr {$x0 + $t}] [expr {$y0 + $t}] [expr {$x1 - $t}] [expr {$y1 - $t}] $t
        return [list $x0 [expr {$y0 + $t}] [expr {$x0 + $t}] [expr {$y1 - $t}]]
    }

    proc draw {params} {
        set p [check $params]
        set device [dict get $p device]
        set t [band]
        lassign [origin $p] ox0 oy0
        set ox1 [expr {$ox0 + [dict get $p inner_width]}]; set oy1 [expr {$oy0 + [dict get $p inner_height]}]

        if {$device ne "none"} {
            set lines [prim::guardring::device nfet [dict get $device w] [dict get $device l]]
        }

        # p+ tap loop
        set px0 [expr {$ox0 - $t}]; set py0 [expr {$oy0 - $t}]
        set px1 [expr {$ox1 + $t}]; set py1 [expr {$oy1 + $t}]
        set ppin [tap_loop psubdiff psubdiffcont $px0 $py0 $px1 $py1]

        # deep n-well, n-well ring over its edge
        set s [r difftap.11]
        set hx0 [expr {$px0 - $s}]; set hy0 [expr {$py0 - $s}]
        set hx1 [expr {$px1 + $s}]; set hy1 [expr {$py1 + $s}]
        set in [r nwell.6]; set out [r nwell.5]
        rect dnwell [expr {$hx0 - $in}] [expr {$hy0 - $in}] [expr {$hx1 + $in}] [expr {$hy1 + $in}]
        set ring [expr {$in + $out}]
        frame nwell [expr {$hx0 - $ring}] [expr {$hy0 - $ring}] [expr {$hx1 + $ring}] [expr {$hy1 + $ring}] $ring

        # n+ tap loop, centred in the ring
        set d [snap [expr {($ring + $t) / 2.0}]]
        set npin [tap_loop nsubdiff nsubdiffcont [expr {$hx0 - $d}] [expr {$hy0 - $d}] [expr {$hx1 + $d}] \
            [expr {$hy1 + $d}]]

        # ports
        set i 0
        if {$device ne "none"} {
            foreach port {d g s} { pin $port [incr i] m2 {*}[dict get $lines $port] }
        }
        pin pwell [incr i] m1 {*}$ppin
        pin ring [incr i] m1 {*}$npin
    }
}
