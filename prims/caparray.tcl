namespace eval prim::caparray {
    namespace path ::prim

    # The kit's KLayout deck keeps bottom plates (capm grown by capm.3) 1.2 um apart, and other metal3 1.2 um
    # from a bottom plate (its capm.2b_a). Both are stricter than capm.2a.
    variable rule
    array set rule {
        capm.2b     1.20
    }

    # nominal model, C = ca (w + dw) (l + dw)
    variable model
    array set model { ca_fF_um2 2.0 dw_um 0.15 }

    proc rx {name} {
        variable rule
        if {[info exists rule($name)]} { return $rule($name) }
        return [r $name]
    }

    proc ports {params} {
        set p [check $params]
        set out {}
        for {set k 1} {$k <= [dict get $p caps]} {incr k} { lappend out t$k b$k }
        lappend out dum
        return $out
    }

    # caps   capacitors
    # units  units per capacitor, even
    # w      unit capm width, um
    # l      unit capm length, um
    proc defaults {} {
        return {caps 2 units 4 w 2.0 l 2.0}
    }

    proc check {params} {
        set p [merge caparray [defaults] $params]
        foreach k {caps units w l} {
            if {![isnum [dict get $p $k]]} { error "caparray: $k = '[dict get $p $k]' is not a number" }
        }
        set caps [dict get $p caps]; set units [dict get $p units]
        if {![string is integer -strict $caps] || $caps < 1} {
            error "caparray: caps = $caps is not an integer >= 1"
        }
        if {![string is integer -strict $units] || $units < 2 || $units % 2} {
            error "caparray: units = $units is not an even integer >= 2 (units are placed in centre-symmetric pairs)"
        }
        foreach k {w l} {
            set x [dict get $p $k]
            if {$x < $::prim::mim_unit_min - 1e-9} {
                error "caparray: $k = $x um is under the least MIM unit side $::prim::mim_unit_min um"
            }
            if {![ongrid $x]} { error "caparray: $k = $x um is off the [r grid] um grid" }
        }
        return $p
    }

    proc cap_fF {params} {
        variable model
        set p [check $params]
        set dw $model(dw_um)
        return [expr {[dict get $p units] * $model(ca_fF_um2) * ([dict get $p w] + $dw) * ([dict get $p l] + $dw)}]
    }

    # rows, cols and cap, the capacitor of each unit, bottom row first
    proc plan {params} {
        set p [check $params]
        set n [dict get $p caps]
        set total [expr {$n * [dict get $p units]}]
        # Rows come in twos around a routing channel, so their count is even.
        set rows 2
        for {set rr 2} {$rr <= $total} {incr rr 2} {
            if {$total % $rr} continue
            set cc [expr {$total / $rr}]
            if {abs($rr - $cc) < abs($rows - $total / $rows)} { set rows $rr }
        }
        set cols [expr {$total / $rows}]
        # The upper half is the lower half's image through the centre, so every capacitor centres there. In a row
        # that holds every capacitor equally often, each capacitor's units stand together, because the bottom
        # plates of two capacitors couple where they meet; the row starts half the capacitors further on than
        # the row below.
        set shift [expr {max(1, $n / 2)}]
        set grid {}
        for {set r 0} {$r < $rows} {incr r} { lappend grid [lrepeat $cols 0] }
        set i 0
        for {set r 0} {$r < $rows / 2} {incr r} {
            for {set c 0} {$c < $cols} {incr c} {
                if {$cols % $n == 0} { set k [expr {($c * $n / $cols + $r * $shift) % $n + 1}] } else { set k [expr {$i % $n + 1}] }
                lset grid $r $c $k
                lset grid [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}] $k
                incr i
            }
        }
        return [dict create rows $rows cols $cols cap $grid]
    }

    proc netlist {name params} {
        set p [check $params]
        set g [plan $p]
        set rows [dict get $g rows]; set cols [dict get $g cols]
        set ndum [expr {2 * ($rows + $cols) + 4}]
        set w [num [dict get $p w]]; set l [num [dict get $p l]]
        set caps [dict get $p caps]
        set capacitors [expr {$caps == 1 ? "1 capacitor" : "$caps capacitors"}]
        set out "* $name: caparray $capacitors x [dict get $p units] units of $w x $l um\
            (${rows} x ${cols} grid, [format %.2f [cap_fF $p]] fF each by the model), ring of\
            $ndum dummies\n"
        append out "* written by prims/caparray.tcl (prim::caparray::netlist) from prims/sets.tcl\n"
        append out ".subckt $name [ports $p]\n"
        set i 0
        foreach row [dict get $g cap] {
            foreach k $row {
                append out [format "XC%d t%d b%d sky130_fd_pr__cap_mim_m3_1 w=%s l=%s\n" $i $k $k $w $l]
                incr i
            }
        }
        for {set i 0} {$i < $ndum} {incr i} {
            append out [format "XD%d dum dum sky130_fd_pr__cap_mim_m3_1 w=%s l=%s\n" $i $w $l]
        }
        append out ".ends $name\n"
        return $out
    }

    proc geometry {} {
        # capm to capm
        set sc [expr {max([r capm.2a], [rx capm.2b] + 2 * [r capm.3], [r capm.11] + [r capm.3])}]
        # capm to foreign metal3
        set cl [expr {max([r capm.11], [rx capm.2b] + [r capm.3])}]
        # wire width, lane pitch
        set ww [snapup [expr {max([v via3] + 2 * ([r via3.5] - [r via3.4]), [v via2] + 2 * ([r met3.4] - [r via2.4]),
                                  [v via2] + 2 * ([r via2.5] - [r via2.4]), [v via3] + 2 * ([r met4.3] - [r via3.4]))}]]
        set pitch [expr {$ww + max([r met2.2], [r met3.2], [r met4.2])}]
        # via3 and mimcc offsets
        set v3cap [expr {[r capm.5] - [r via3.4]}]
        set ccin [expr {[r capm.4] - [r via3.4]}]
        # dummy tie reach
        set etie [snapup [expr {$v3cap + [v via3] + max([r via3.5] - [r via3.4], [r met4.3] - [r via3.4])}]]
        return [dict create sc $sc cl $cl ww $ww pitch $pitch v3cap $v3cap ccin $ccin etie $etie]
    }

    # Lanes and trunks of different capacitors are separated by a shield on dum, one pitch from each, because
    # the coupling between two bottom plates counts twice in the differential held gain while the coupling to
    # the shield counts once. A channel holds n lanes, n - 1 shields and the landing slot.
    proc channel {n} {
        set g [geometry]
        dict with g {}
        return [expr {2 * $cl + $ww + $pitch * 2 * $n}]
    }

    proc via {t x y} {
        set h [expr {[v $t] / 2.0}]
        set x [snap $x]; set y [snap $y]
        rect $t [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }

    proc unit {x0 y0 w l} {
        set c [dict get [geometry] ccin]
        rect mimcap $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]
        rect mimcc [expr {$x0 + $c}] [expr {$y0 + $c}] [expr {$x0 + $w - $c}] [expr {$y0 + $l - $c}]
    }

    proc draw {params} {
        set p [check $params]
        set g [geometry]
        dict with g {}
        set pl [plan $p]
        set rows [dict get $pl rows]; set cols [dict get $pl cols]
        set n [dict get $p caps]
        set w [dict get $p w]; set l [dict get $p l]
        set e3 [r capm.3]
        set hr [channel $n]
        # unit origins, dummy ring included
        set ys {0.0}
        for {set i 0} {$i <= $rows} {incr i} {
            set r [expr {$i - 1}]
            set gap [expr {($r >= 0 && $r % 2 == 0 && $r + 1 < $rows) ? $hr : $sc}]
            lappend ys [expr {[lindex $ys end] + $l + $gap}]
        }
        set xs {}
        for {set j 0} {$j <= $cols + 1} {incr j} { lappend xs [expr {$j * ($w + $sc)}] }
        set xend [expr {[lindex $xs end] + $w}]
        set yend [expr {[lindex $ys end] + $l}]

        # channel lanes
        set chans {}
        for {set r 0} {$r < $rows} {incr r 2} {
            set yu [lindex $ys [expr {$r + 2}]]
            set yut [expr {$yu - $cl - $ww / 2.0}]
            set lanes {}
            set shields {}
            for {set k 1} {$k <= $n} {incr k} {
                lappend lanes [expr {$yut - $pitch * (2 * $k - 1)}]
                if {$k < $n} { lappend shields [expr {$yut - $pitch * 2 * $k}] }
            }
            set ylb [expr {$yut - $pitch * 2 * $n}]
            lappend chans [dict create yut $yut ylb $ylb lanes $lanes shields $shields]
        }

        # active units
        set h [expr {$ww / 2.0}]
        for {set r 0} {$r < $rows} {incr r} {
            set ch [lindex $chans [expr {$r / 2}]]
            set up [expr {$r % 2 == 0}]
            set y0 [lindex $ys [expr {$r + 1}]]
            for {set c 0} {$c < $cols} {incr c} {
                set k [lindex [dict get $pl cap] $r $c]
                set x0 [lindex $xs [expr {$c + 1}]]
                unit $x0 $y0 $w $l
                rect m3 [expr {$x0 - $e3}] [expr {$y0 - $e3}] [expr {$x0 + $w + $e3}] [expr {$y0 + $l + $e3}]
                # Each lane holds one capacitor's top plate on metal4 over its bottom plate on metal2, and
                # every stub has a column slot of its own, so no two nets meet on one layer.
                set xp [expr {$x0 - $e3}]
                set sb [expr {$xp + ($up ? 2 : 0) * $pitch + $h}]
                set st [expr {$xp + ($up ? 3 : 1) * $pitch + $h}]
                set ylane [lindex [dict get $ch lanes] [expr {$k - 1}]]
                set yland [dict get $ch [expr {$up ? "ylb" : "yut"}]]
                # bottom plate to its lane
                rect m3 [expr {$sb - $h}] [expr {$up ? $y0 : $y0 + $l}] [expr {$sb + $h}] [expr {$ylane + ($up ? $h : -$h)}]
                via via2 $sb $ylane
                # top plate, landing, jumper
                rect m4 [expr {min($x0, $st - $h)}] $y0 [expr {max($x0 + $w, $st + $h)}] [expr {$y0 + $l}]
                rect m4 [expr {$st - $h}] [expr {$up ? $y0 : $y0 + $l}] [expr {$st + $h}] [expr {$yland + ($up ? $h : -$h)}]
                rect m3 [expr {$st - $h}] [expr {$yland + ($up ? -$h : $h)}] [expr {$st + $h}] [expr {$ylane + ($up ? $h : -$h)}]
                via via3 $st $yland
                via via3 $st $ylane
            }
        }

        # dummy ring
        set x0 [lindex $xs 0]; set x1 [lindex $xs end]; set y0 [lindex $ys 0]; set y1 [lindex $ys end]
        rect m3 [expr {$x0 - $etie}] [expr {$y0 - $etie}] [expr {$xend + $etie}] [expr {$y0 + $l + $e3}]
        rect m3 [expr {$x0 - $etie}] [expr {$y1 - $e3}] [expr {$xend + $etie}] [expr {$yend + $etie}]
        rect m3 [expr {$x0 - $etie}] [expr {$y0 - $etie}] [expr {$x0 + $w + $e3}] [expr {$yend + $etie}]
        rect m3 [expr {$x1 - $e3}] [expr {$y0 - $etie}] [expr {$xend + $etie}] [expr {$yend + $etie}]
        set vo [expr {$v3cap + [v via3] / 2.0}]
        for {set i 0} {$i <= $rows + 1} {incr i} {
            for {set j 0} {$j <= $cols + 1} {incr j} {
                if {$i > 0 && $i <= $rows && $j > 0 && $j <= $cols} continue
                set ux [lindex $xs $j]; set uy [lindex $ys $i]
                unit $ux $uy $w $l
                set xc [expr {$ux + $w / 2.0}]; set yc [expr {$uy + $l / 2.0}]
                lassign [list $ux $uy [expr {$ux + $w}] [expr {$uy + $l}]] px0 py0 px1 py1
                if {$i == 0} {
                    set py0 [expr {$uy - $etie}]; set yc [expr {$uy - $vo}]
                } elseif {$i == $rows + 1} {
                    set py1 [expr {$uy + $l + $etie}]; set yc [expr {$uy + $l + $vo}]
                } elseif {$j == 0} {
                    set px0 [expr {$ux - $etie}]; set xc [expr {$ux - $vo}]
                } else {
                    set px1 [expr {$ux + $w + $etie}]; set xc [expr {$ux + $w + $vo}]
                }
                rect m4 $px0 $py0 $px1 $py1
                via via3 $xc $yc
            }
        }

        # lanes, shields and trunks
        set lx0 [expr {[lindex $xs 1] - $e3}]
        set lx1 [expr {[lindex $xs $cols] - $e3 + 3 * $pitch + $ww}]
        set xt [expr {$xend + $cl}]
        set trunks [expr {[llength $chans] > 1}]
        set xdum [expr {[lindex $xs 0] + $w / 2.0}]
        set first {}
        foreach ch $chans {
            set k 1
            foreach y [dict get $ch shields] {
                set xshield [expr {$trunks ? $xt + (3 * $k - 1) * $pitch + $ww : $lx1}]
                rect m2 [expr {$xdum - $h}] [expr {$y - $h}] $xshield [expr {$y + $h}]
                rect m4 [expr {$xdum - $h}] [expr {$y - $h}] $lx1 [expr {$y + $h}]
                via via2 $xdum $y
                via via3 $xdum $y
                if {$trunks} { via via2 [expr {$xshield - $h}] $y }
                incr k
            }
            set lanes {}
            for {set k 1} {$k <= $n} {incr k} {
                set y [lindex [dict get $ch lanes] [expr {$k - 1}]]
                set xtt [expr {$xt + (3 * $k - 3) * $pitch + $h}]
                set xtb [expr {$xt + (3 * $k - 2) * $pitch + $h}]
                set t [list $lx0 [expr {$y - $h}] [expr {$trunks ? $xtt + $h : $lx1}] [expr {$y + $h}]]
                set b [list $lx0 [expr {$y - $h}] [expr {$trunks ? $xtb + $h : $lx1}] [expr {$y + $h}]]
                rect m4 {*}$t
                rect m2 {*}$b
                if {$trunks} {
                    via via3 $xtt $y
                    via via2 $xtb $y
                }
                lappend lanes $t $b
            }
            if {$first eq ""} { set first $lanes }
        }
        if {$trunks} {
            set ylo [expr {[lindex [dict get [lindex $chans 0] lanes] end] - $h}]
            set yhi [expr {[lindex [dict get [lindex $chans end] lanes] 0] + $h}]
            for {set m 0} {$m < 3 * $n - 1} {incr m} {
                set x [expr {$xt + $m * $pitch}]
                rect m3 $x $ylo [expr {$x + $ww}] $yhi
            }
        }

        # ports
        set idx 1
        foreach {t b} $first {
            set k [expr {($idx + 1) / 2}]
            pin t$k $idx m4 {*}$t
            pin b$k [expr {$idx + 1}] m2 {*}$b
            incr idx 2
        }
        pin dum $idx m3 [expr {$x0 - $etie}] [expr {$y0 - $etie}] [expr {$xend + $etie}] [expr {$y0 + $l + $e3}]
    }
}
