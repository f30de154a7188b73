namespace eval prim::mosrow {
    namespace path ::prim

    # Refuses what the switch refuses for one of the devices (flavour, numbers, nf, least length, finger width).
    proc check_fet {prim p} {
        set fet [dict create flavour [dict get $p flavour] w [dict get $p w] l [dict get $p l] nf [dict get $p nf] \
            dummies {a 0 b 0}]
        if {[catch {prim::switch::check $fet} msg]} { error [regsub {^switch:} $msg "$prim:"] }
    }

    # Group order, a palindrome so that both devices centre on the middle of the row; counts maps each device
    # to its number of groups, and each half spreads the devices evenly.
    proc order {counts} {
        if {[catch {dict size $counts} n] || $n < 2} { error "need a dict of two or more devices, got '$counts'" }
        dict for {device n} $counts {
            if {![string is integer -strict $n] || $n < 1} { error "device $device has '$n' groups, not an integer >= 1" }
        }
        set middle {}
        set half {}
        dict for {device n} $counts {
            if {$n % 2} {
                if {[llength $middle]} {
                    error "both devices have an odd number of two-finger groups ([join [dict values $counts] { and }]),\
                        which no symmetric order centres"
                }
                set middle [list $device]
            }
            dict set half $device [expr {$n / 2}]
        }
        set total [tcl::mathop::+ {*}[dict values $half]]
        set placed [dict map {device n} $half { expr 0 }]
        set sequence {}
        for {set i 1} {$i <= $total} {incr i} {
            set next {}; set most -1e9
            dict for {device n} $half {
                set lag [expr {double($n) * $i / $total - [dict get $placed $device]}]
                if {$lag > $most + 1e-9} { set next $device; set most $lag }
            }
            dict incr placed $next
            lappend sequence $next
        }
        return [concat $sequence $middle [lreverse $sequence]]
    }

    # Where a group with its gates above meets one with its gates below, the source region widens by the seam
    # so that one group's gate bar keeps poly.2 from the other group's last finger.
    proc seam {l} {
        set region_width [dict get [prim::switch::geometry] region_width]
        set bar_end [expr {[r licon.1] / 2.0 + [r licon.8a]}]
        return [expr {max(0.0, [snapup [expr {[r poly.2] - ($region_width + $l / 2.0 - $bar_end)}]])}]
    }

    # islands as {device fingers x0}, the dummies named dummy
    proc islands {order l} {
        set region_width [dict get [prim::switch::geometry] region_width]
        set pitch [expr {$region_width + $l}]
        set runs {}
        foreach device $order {
            if {[llength $runs] && [lindex $runs end 0] eq $device} {
                lset runs end 1 [expr {[lindex $runs end 1] + 2}]
            } else {
                lappend runs [list $device 2]
            }
        }
        set out {}
        set x 0.0
        foreach run [list {dummy 1} {*}$runs {dummy 1}] {
            lassign $run device nf
            lappend out [list $device $nf $x]
            set x [expr {$x + $nf * $pitch + [seam $l]}]
        }
        return $out
    }

    # finger plan, {device x} for every gate, x its centre in um
    proc fingers {order l} {
        set region_width [dict get [prim::switch::geometry] region_width]
        set out {}
        foreach island [islands $order $l] {
            lassign $island device nf x0
            for {set i 0} {$i < $nf} {incr i} {
                lappend out [list $device [expr {$x0 + $region_width + $i * ($region_width + $l) + $l / 2.0}]]
            }
        }
        return $out
    }

    proc pattern {order letters} {
        set out D
        foreach device $order { append out [string repeat [dict get $letters $device] 2] }
        return ${out}D
    }

    proc tap {flavour x0 x1 y} {
        set tap [expr {$flavour eq "nfet" ? "psubdiff" : "nsubdiff"}]
        set c [expr {[r licon.1] / 2.0}]
        # layer, inset from the ends, half height
        foreach {layer inset half} [list \
                $tap 0 [expr {$c + [r licon.5c]}] \
                ${tap}cont [r licon.7] $c \
                li [expr {[r licon.7] - [r li.5]}] $c \
                mcon [r licon.7] $c \
                m1 [expr {[r licon.7] - [r met1.5]}] [expr {$c + [r met1.4]}]] {
            set box [list [expr {$x0 + $inset}] [expr {$y - $half}] [expr {$x1 - $inset}] [expr {$y + $half}]]
            rect $layer {*}$box
        }
        return $box
    }

    # Instance parameters of every finger, as a dict of each device (dummy for the end dummies) to a list in the
    # order of the row. Where two islands meet, their end regions make one region, widened by the seam. Regions
    # of odd index within an island are drains, and a dummy's drain is its left region.
    proc finger_sizes {p order} {
        set region_width [dict get [prim::switch::geometry] region_width]
        set l [dict get $p l]
        set wf [expr {double([dict get $p w]) / [dict get $p nf]}]
        set pitch [expr {$region_width + $l}]
        set islands [islands $order $l]
        set lengths [list $region_width]
        set owners {}
        foreach island $islands next [lrange $islands 1 end] {
            lassign $island device nf x0
            for {set i 0} {$i < $nf} {incr i} {
                lappend owners [list $device [expr {$device ne "dummy" && $i % 2 == 0}]]
                if {$i < $nf - 1} { lappend lengths $region_width }
            }
            if {[llength $next]} {
                lappend lengths [expr {[lindex $next 2] + $region_width - ($x0 + $nf * $pitch)}]
            } else {
                lappend lengths $region_width
            }
        }
        set out {}
        foreach owner $owners regions [prim::switch::junctions $wf $lengths] {
            lassign $owner device drain_right
            if {$drain_right} { set regions [lreverse $regions] }
            dict lappend out $device [prim::switch::sizes $wf $l {*}$regions]
        }
        return $out
    }

    # fingers as {instance device nets}, nets drain, gate and source; the end dummies are added
    proc subckt {name prim ports p summary order fingers} {
        set m [prim::switch::model [dict get $p flavour]]
        set sizes [finger_sizes $p $order]
        set out "* $name: $prim [dict get $p flavour] $summary\n"
        append out "* written by prims/$prim.tcl (prim::${prim}::netlist) from prims/sets.tcl\n"
        append out ".subckt $name $ports\n"
        foreach {instance device nets} [concat $fingers {XDUM0 dummy {s s s} XDUM1 dummy {s s s}}] {
            set remaining [dict get $sizes $device]
            if {![llength $remaining]} { error "$prim: the netlist has more fingers of $device than the row" }
            append out "$instance $nets body $m [lindex $remaining 0]\n"
            dict set sizes $device [lrange $remaining 1 end]
        }
        dict for {device remaining} $sizes {
            if {[llength $remaining]} {
                error "$prim: the row has [llength $remaining] more fingers of $device than the netlist"
            }
        }
        append out ".ends $name\n"
        return $out
    }

    proc pins {row ports keys} {
        set i 0
        foreach port $ports key $keys {
            pin $port [incr i] [expr {$key eq "body" ? "m1" : "m2"}] {*}[dict get $row $key]
        }
    }

    # Two devices in one diffusion row of two-finger groups (source, drain, source), so every region where two
    # groups meet is the common source. The first device's gates are contacted above the row and its drains go
    # to the lower drain bus, the second's the reverse. Returns the metal of each net: gate.DEVICE, drain.DEVICE,
    # s (the lower source bus) and body (the tap's m1).
    proc draw {p order devices} {
        set g [prim::switch::geometry]
        dict with g {}
        set flavour [dict get $p flavour]; set l [dict get $p l]
        set wf [expr {double([dict get $p w]) / [dict get $p nf]}]
        if {$flavour eq "nfet"} {
            lassign {ndiff ndiffc nfetlvt} diff diffc fet
        } else {
            lassign {pdiff pdiffc pfetlvt} diff diffc fet
        }
        lassign $devices upper lower
        set pitch2 [expr {$line_height + [r met2.2]}]
        set y_drain_top [expr {$wf + $bus_y}]
        set y_source_top [expr {$y_drain_top + $pitch2}]
        set y_drain_bottom [expr {-$bus_y}]
        set y_source_bottom [expr {$y_drain_bottom - $pitch2}]
        set islands [islands $order $l]
        foreach key [list source.top source.bottom drain.$upper drain.$lower pads.$upper pads.$lower] { dict set x $key {} }

        # Sources run toward the side where the gates are contacted and drains away from it, so a gate pad
        # never meets a drain strip.
        set i 0
        foreach island $islands {
            lassign $island device nf x0
            if {$device eq "dummy"} {
                # The dummy's gate is contacted on the side away from its neighbour's gate bar, and its pad sits
                # on its own source strip, which ties the gate to s.
                set neighbour [lindex $islands [expr {$i == 0 ? 1 : $i - 1}] 0]
                set side [expr {$neighbour eq $upper ? "bottom" : "top"}]
            } else {
                set side [expr {$device eq $upper ? "top" : "bottom"}]
            }
            lassign [expr {$side eq "top" ? {up down} : {down up}}] toward away
            set nodes {}
            for {set k 0} {$k <= $nf} {incr k} {
                lappend nodes [expr {$k % 2 == 0 || $device eq "dummy" ? $toward : $away}]
            }
            if {$side eq "top"} {
                set buses [list $y_source_top $y_drain_bottom]
            } else {
                set buses [list $y_drain_top $y_source_bottom]
            }
            set d [prim::switch::island $x0 $nf $wf $l $diff $diffc $fet $nodes $side {*}$buses]
            dict lappend x source.$side {*}[dict get $d ${toward}s]
            if {$device ne "dummy"} {
                dict lappend x drain.$device {*}[dict get $d ${away}s]
                dict lappend x pads.$device {*}[dict get $d pads]
                set y_gate($device) [dict get $d yc]
            }
            set x1 [dict get $d x1]
            incr i
        }

        # buses and gate lines, all across the whole row so that both sides carry the same wire
        set span [list [expr {$region_width / 2.0}] [expr {$x1 - $region_width / 2.0}]]
        set out {}
        foreach {net y xs} [list \
                s $y_source_bottom [dict get $x source.bottom] \
                source.top $y_source_top [dict get $x source.top] \
                drain.$upper $y_drain_bottom [dict get $x drain.$upper] \
                drain.$lower $y_drain_top [dict get $x drain.$lower] \
                gate.$upper $y_gate($upper) [dict get $x pads.$upper] \
                gate.$lower $y_gate($lower) [dict get $x pads.$lower]] {
            dict set out $net [prim::switch::line2 $y $span 0]
            foreach xv $xs { prim::switch::gate_via $xv $y }
        }

        # body tap strip
        set y_tap [expr {-$tap_y - $pitch2}]
        dict set out body [tap $flavour 0.0 $x1 $y_tap]
        if {$flavour eq "pfet"} {
            set e [r difftap.8]
            set tap_half [expr {[r licon.1] / 2.0 + [r licon.5c]}]
            rect nwell [expr {-$e}] [expr {$y_tap - $tap_half - $e}] [expr {$x1 + $e}] \
                [expr {$wf + $gate_offset + [r licon.1] + [r licon.8] + $e}]
        }
        return $out
    }
}
