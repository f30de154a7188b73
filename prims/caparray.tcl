# caparray: a common-centroid array of sky130_fd_pr__cap_mim_m3_1 unit capacitors for two or more interleaved
# capacitors, each with its own top plate (capm, reached through mimcc on metal4) and its own bottom plate
# (metal3), inside one ring of dummy units whose two plates are both tied to the port dum.
#
# Grid: the caps x units active units sit in R rows and C columns, R even, dividing caps x units, and as near C
# as that allows. A unit and its image through the array's centre form a pair; the pairs go to the capacitors in
# turn, so every capacitor's centroid is the centre of the array. Rows go in twos around a routing channel: the
# lower row of a two routes up into it, the upper row down; between two such twos, and next to the dummy ring,
# units keep only the least bottom-plate spacing, which is why R is even.
#
# Channel, top to bottom: clearance (capm.11), landing row of the upper units' top plates, one lane per capacitor
# (top plate on metal4 over bottom plate on metal2, so that lanes stacked on one another belong to one
# capacitor), landing row of the lower units, clearance. A unit's bottom plate drops a metal3 stub across the
# lanes to a via2 on its own metal2 lane. Its top plate runs on a metal4 stub from its pad to a via3 landing
# outside the lanes, then on a metal3 jumper under the metal4 lanes to a via3 on its own lane. Every unit has its
# own column slot for each of the two, so stubs never meet; what runs on metal3 passes the lanes, which are on
# metal2 and metal4, so no two nets cross on one layer. With more than one channel, each lane runs out to a
# metal3 trunk of its own right of the array, which joins the channels.
#
# The dummies' bottom plates are one metal3 ring; each dummy's metal4 pad reaches out over the ring past its
# capm to a via3, which ties its top plate to the ring. Every shape is painted from layers here; no kit
# generator or kit cell is used.
#
# Ports, in this order in the subcircuit and in the layout: t1 b1 t2 b2 ... tN bN dum (t = top plate, the first
# terminal of sky130_fd_pr__cap_mim_m3_1; b = bottom plate).

namespace eval prim::caparray {
    namespace path ::prim

    # Rule numbers this primitive needs beyond prims/rules.tcl, in um, under the kit's rule names.
    variable rule
    array set rule {
        capm.2b     1.20
    }
    # capm.2b: the kit's KLayout DRC deck keeps bottom plates (capm grown by capm.3) 1.2 um apart, and keeps
    # metal3 that touches no bottom plate 1.2 um from one (its capm.2b_a); both are stricter than capm.2a and
    # equal to Magic's capm.11 once capm.3 is added.

    # The kit's nominal MIM parameters (sw_cap_mim_ca and sw_cap_mim_dw of sky130_fd_pr__cap_mim_m3_1): area
    # capacitance in fF/um2 and the growth of each side in um, C = ca (w + dw) (l + dw).
    variable model
    array set model { ca_fF_um2 2.0 dw_um 0.15 }

    # A rule of this file, else of prims/rules.tcl.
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

    # Every key, with its unit:
    #   caps   number of capacitors, integer >= 2
    #   units  unit capacitors per capacitor, even integer >= 2 (placed in centre-symmetric pairs)
    #   w      unit capm width, um, >= 2.0 (prim::mim_unit_min) and on the 0.005 um grid
    #   l      unit capm length, um, >= 2.0 and on the 0.005 um grid
    proc defaults {} {
        return {caps 2 units 4 w 2.0 l 2.0}
    }

    # Merge PARAMS over the defaults and refuse anything the layout or the model cannot take.
    # Returns the complete dict.
    proc check {params} {
        set p [merge caparray [defaults] $params]
        foreach k {caps units w l} {
            if {![isnum [dict get $p $k]]} { error "caparray: $k = '[dict get $p $k]' is not a number" }
        }
        set caps [dict get $p caps]; set units [dict get $p units]
        if {![string is integer -strict $caps] || $caps < 2} {
            error "caparray: caps = $caps is not an integer >= 2"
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

    # Model capacitance of one capacitor of PARAMS, in fF.
    proc cap_fF {params} {
        variable model
        set p [check $params]
        set dw $model(dw_um)
        return [expr {[dict get $p units] * $model(ca_fF_um2) * ([dict get $p w] + $dw) * ([dict get $p l] + $dw)}]
    }

    # The grid and who sits where. Returns a dict: rows R, cols C, and cap, a list of R rows (bottom row first)
    # each a list of C capacitor numbers 1..caps.
    proc plan {params} {
        set p [check $params]
        set n [dict get $p caps]
        set total [expr {$n * [dict get $p units]}]
        # R even, so the rows pair up around channels and the centre falls between rows; R as near C as allowed.
        set rows 2
        for {set rr 2} {$rr <= $total} {incr rr 2} {
            if {$total % $rr} continue
            set cc [expr {$total / $rr}]
            if {abs($rr - $cc) < abs($rows - $total / $rows)} { set rows $rr }
        }
        set cols [expr {$total / $rows}]
        # The lower half of the grid is dealt out and the upper half is its image through the centre. Where a
        # row holds every capacitor equally often, each row starts half the capacitors further on, so that no
        # capacitor keeps to one column; otherwise the capacitors simply follow one another.
        set shift [expr {max(1, $n / 2)}]
        set grid {}
        for {set r 0} {$r < $rows} {incr r} { lappend grid [lrepeat $cols 0] }
        set i 0
        for {set r 0} {$r < $rows / 2} {incr r} {
            for {set c 0} {$c < $cols} {incr c} {
                if {$cols % $n == 0} { set k [expr {($c + $r * $shift) % $n + 1}] } else { set k [expr {$i % $n + 1}] }
                lset grid $r $c $k
                lset grid [expr {$rows - 1 - $r}] [expr {$cols - 1 - $c}] $k
                incr i
            }
        }
        return [dict create rows $rows cols $cols cap $grid]
    }

    # The subcircuit: one device a drawn unit, dummies included.
    proc netlist {name params} {
        set p [check $params]
        set g [plan $p]
        set rows [dict get $g rows]; set cols [dict get $g cols]
        set ndum [expr {2 * ($rows + $cols) + 4}]
        set w [num [dict get $p w]]; set l [num [dict get $p l]]
        set out "* $name: caparray [dict get $p caps] capacitors x [dict get $p units] units of $w x $l um\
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

    # ---- layout -------------------------------------------------------------------------------------------

    # Fixed offsets of the layout, in um, derived from the rules.
    proc geometry {} {
        # capm to capm: the bottom plates' spacing (capm.2b) and capm.11 to the neighbour's plate both bind.
        set sc [expr {max([r capm.2a], [rx capm.2b] + 2 * [r capm.3], [r capm.11] + [r capm.3])}]
        # capm to any metal3 that is not its own plate (Magic's capm.11; the deck's capm.2b_a plus capm.3).
        set cl [expr {max([r capm.11], [rx capm.2b] + [r capm.3])}]
        # A routing wire on metal2, 3 or 4 takes a via2 or via3 with its enclosures all round.
        set ww [snapup [expr {max([v via3] + 2 * ([r via3.5] - [r via3.4]), [v via2] + 2 * ([r met3.4] - [r via2.4]),
                                  [v via2] + 2 * ([r via2.5] - [r via2.4]), [v via3] + 2 * ([r met4.3] - [r via3.4]))}]]
        set pitch [expr {$ww + max([r met2.2], [r met3.2], [r met4.2])}]
        # drawn via3 (or mimcc) to capm and the mimcc's inset in its capm, Magic's terms
        set v3cap [expr {[r capm.5] - [r via3.4]}]
        set ccin [expr {[r capm.4] - [r via3.4]}]
        # a dummy's tie: its via3 beyond the capm edge, with metal3 and metal4 past it
        set etie [snapup [expr {$v3cap + [v via3] + max([r via3.5] - [r via3.4], [r met4.3] - [r via3.4])}]]
        return [dict create sc $sc cl $cl ww $ww pitch $pitch v3cap $v3cap ccin $ccin etie $etie]
    }

    # Height of a routing channel, capm edge to capm edge, for N lanes.
    proc channel {n} {
        set g [geometry]
        dict with g {}
        return [expr {2 * $cl + $ww + $pitch * ($n + 1)}]
    }

    # A square via of type T centred on (X,Y).
    proc via {t x y} {
        set h [expr {[v $t] / 2.0}]
        set x [snap $x]; set y [snap $y]
        rect $t [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }

    # One unit's capm with its top-plate contact; capm lower left at (X0,Y0).
    proc unit {x0 y0 w l} {
        set c [dict get [geometry] ccin]
        rect mimcap $x0 $y0 [expr {$x0 + $w}] [expr {$y0 + $l}]
        rect mimcc [expr {$x0 + $c}] [expr {$y0 + $c}] [expr {$x0 + $w - $c}] [expr {$y0 + $l - $c}]
    }

    # Draw the array described by PARAMS into the current edit cell, ports labelled in order.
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
        # capm lower edges of the full grid, dummy ring included: row i = 0 .. rows + 1, column j = 0 .. cols + 1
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

        # active units: plate, capm, contact, metal4 pad with its stub, metal3 bottom-plate stub, jumper
        set chans {}
        for {set r 0} {$r < $rows} {incr r 2} {
            # lane centres of the channel above row r, lane 1 on top
            set yu [lindex $ys [expr {$r + 2}]]
            set yut [expr {$yu - $cl - $ww / 2.0}]
            set lanes {}
            for {set k 1} {$k <= $n} {incr k} { lappend lanes [expr {$yut - $pitch * $k}] }
            set ylb [expr {$yut - $pitch * ($n + 1)}]
            lappend chans [dict create yut $yut ylb $ylb lanes $lanes]
        }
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
                # column slots: upper unit's bottom stub and jumper, then lower unit's bottom stub and jumper
                set xp [expr {$x0 - $e3}]
                set sb [expr {$xp + ($up ? 2 : 0) * $pitch + $h}]
                set st [expr {$xp + ($up ? 3 : 1) * $pitch + $h}]
                set ylane [lindex [dict get $ch lanes] [expr {$k - 1}]]
                if {$up} {
                    set yedge [expr {$y0 + $l}]
                    set yland [dict get $ch ylb]
                } else {
                    set yedge $y0
                    set yland [dict get $ch yut]
                }
                # bottom plate: metal3 stub from the plate edge to a via2 on the metal2 lane
                rect m3 [expr {$sb - $h}] [expr {$up ? $y0 : $y0 + $l}] [expr {$sb + $h}] [expr {$ylane + ($up ? $h : -$h)}]
                via via2 $sb $ylane
                # top plate: metal4 pad over the capm reaching the slot, stub to the landing, jumper to the lane
                rect m4 [expr {min($x0, $st - $h)}] $y0 [expr {max($x0 + $w, $st + $h)}] [expr {$y0 + $l}]
                rect m4 [expr {$st - $h}] [expr {$up ? $y0 : $y0 + $l}] [expr {$st + $h}] [expr {$yland + ($up ? $h : -$h)}]
                rect m3 [expr {$st - $h}] [expr {$yland + ($up ? -$h : $h)}] [expr {$st + $h}] [expr {$ylane + ($up ? $h : -$h)}]
                via via3 $st $yland
                via via3 $st $ylane
            }
        }

        # dummy ring: capm, contact, metal4 pad reaching out to the via3 that ties it to the metal3 ring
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

        # lanes across the array; with more than one channel, out to the trunks right of the ring
        set lx0 [expr {[lindex $xs 1] - $e3}]
        set lx1 [expr {[lindex $xs $cols] - $e3 + 3 * $pitch + $ww}]
        set xt [expr {$xend + $cl}]
        set trunks [expr {[llength $chans] > 1}]
        set first {}
        foreach ch $chans {
            set lanes {}
            for {set k 1} {$k <= $n} {incr k} {
                set y [lindex [dict get $ch lanes] [expr {$k - 1}]]
                set xtt [expr {$xt + (2 * $k - 2) * $pitch + $h}]
                set xtb [expr {$xt + (2 * $k - 1) * $pitch + $h}]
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
            for {set m 0} {$m < 2 * $n} {incr m} {
                set x [expr {$xt + $m * $pitch}]
                rect m3 $x $ylo [expr {$x + $ww}] $yhi
            }
        }

        # ports, in the subcircuit's order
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
