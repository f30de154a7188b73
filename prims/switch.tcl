namespace eval prim::switch {
    namespace path ::prim

    proc ports {} { return {a b g gn body} }

    # flavour  nfet or pfet (the lvt devices)
    # w        total width, um
    # l        channel length, um
    # nf       gate fingers
    # dummies  half-size dummies per side, 0 or 1
    proc defaults {} {
        return {flavour nfet w 1.0 l 0.15 nf 1 dummies {a 1 b 1}}
    }

    proc model {flavour} {
        return [dict get {nfet sky130_fd_pr__nfet_01v8_lvt pfet sky130_fd_pr__pfet_01v8_lvt} $flavour]
    }

    proc check {params} {
        set p [merge switch [defaults] $params]
        set flavour [dict get $p flavour]
        if {$flavour ni {nfet pfet}} {
            error "switch: unknown flavour '$flavour' (nfet_01v8_lvt as nfet or pfet_01v8_lvt as pfet)"
        }
        foreach k {w l nf} {
            if {![isnum [dict get $p $k]]} { error "switch: $k = '[dict get $p $k]' is not a number" }
        }
        set w [dict get $p w]; set l [dict get $p l]; set nf [dict get $p nf]
        if {![string is integer -strict $nf] || $nf < 1} { error "switch: nf = $nf is not an integer >= 1" }
        if {$l < $::prim::lmin($flavour) - 1e-9} {
            error "switch: l = $l um is under the least $flavour length $::prim::lmin($flavour) um"
        }
        if {![ongrid $l]} { error "switch: l = $l um is off the [r grid] um grid" }
        # A gate contact is centred on its finger, which puts it off the grid when l is an odd number of steps.
        if {![ongrid [expr {$l / 2.0}]]} {
            error "switch: l = $l um is no multiple of [expr {2 * [r grid]}] um, so a gate contact would fall off the grid"
        }
        set wf [expr {double($w) / $nf}]
        if {$wf < [r difftap.2] - 1e-9} {
            error "switch: finger width w/nf = [format %.4g $wf] um is under [r difftap.2] um (difftap.2)"
        }
        if {![ongrid $wf]} { error "switch: finger width w/nf = [format %.4g $wf] um is off the [r grid] um grid" }
        set d [dict get $p dummies]
        if {[catch {dict size $d}] || [lsort [dict keys $d]] ne {a b}} {
            error "switch: dummies must be a dict with the keys a and b, got '$d'"
        }
        dict for {side n} $d {
            if {$n ni {0 1}} { error "switch: dummies on side $side = '$n'; each side takes 0 or 1" }
        }
        if {[dict get $d a] || [dict get $d b]} {
            lassign [dummy_fingers $nf $wf] nfd wfd
            if {$wfd < [r difftap.2] - 1e-9} {
                error "switch: a dummy finger would be [format %.4g $wfd] um wide, under [r difftap.2] um (difftap.2)"
            }
            if {![ongrid $wfd]} { error "switch: a dummy finger would be $wfd um wide, off the grid" }
        }
        return $p
    }

    # An odd finger count gives a dummy every finger at half width, an even one half the fingers at full width.
    proc dummy_fingers {nf wf} {
        if {$nf % 2 == 0} { return [list [expr {$nf / 2}] $wf] }
        return [list $nf [expr {$wf / 2.0}]]
    }

    # Junctions of a diffusion row of fingers wf wide, finger i between regions i and i + 1 of the given
    # lengths: for each finger its left and right region as {area perimeter}, um^2 and um. A region between two
    # fingers goes half to each. The perimeter keeps the gate edge, because the kit's models (permod = 1) take
    # the width off it themselves.
    proc junctions {wf lengths} {
        set n [expr {[llength $lengths] - 1}]
        if {$n < 1} { error "junctions: a row of fingers needs two regions or more, got '$lengths'" }
        foreach x [concat [list $wf] $lengths] {
            if {![isnum $x] || $x <= 0} { error "junctions: '$x' is no length in um" }
        }
        set out {}
        for {set i 0} {$i < $n} {incr i} {
            set sides {}
            foreach k [list $i [expr {$i + 1}]] {
                set share [expr {$k == 0 || $k == $n ? 1.0 : 0.5}]
                set length [lindex $lengths $k]
                lappend sides [list [expr {$share * $length * $wf}] [expr {$share * 2 * ($length + $wf)}]]
            }
            lappend out $sides
        }
        return $out
    }

    # instance parameters of one finger, drain and source each {area perimeter}
    proc sizes {wf l drain source} {
        lassign $drain ad pd
        lassign $source as ps
        return "w=[num $wf] l=[num $l] ad=[decimal $ad] as=[decimal $as] pd=[decimal $pd] ps=[decimal $ps]"
    }

    # Areas on the 5 nm grid, halved, need seven decimals.
    proc decimal {x} {
        return [string trimright [string trimright [format %.7f $x] 0] .]
    }

    proc netlist {name params} {
        set p [check $params]
        set m [model [dict get $p flavour]]
        set nf [dict get $p nf]; set l [dict get $p l]
        set wf [expr {double([dict get $p w]) / $nf}]
        set out "* $name: switch [dict get $p flavour] w=[dict get $p w] l=$l nf=$nf dummies {[dict get $p dummies]}\n"
        append out "* written by prims/switch.tcl (prim::switch::netlist) from prims/sets.tcl\n"
        append out ".subckt $name [ports]\n"
        set region_width [dict get [geometry] region_width]
        set regions [junctions $wf [lrepeat [expr {$nf + 1}] $region_width]]
        for {set i 0} {$i < $nf} {incr i} {
            if {$i % 2 == 0} { set dn a; set sn b } else { set dn b; set sn a }
            append out [format "XM%d %s g %s body %s %s\n" $i $dn $sn $m [sizes $wf $l {*}[lindex $regions $i]]]
        }
        lassign [dummy_fingers $nf $wf] nfd wfd
        set regions [junctions $wfd [lrepeat [expr {$nfd + 1}] $region_width]]
        foreach side {a b} {
            if {![dict get $p dummies $side]} continue
            for {set i 0} {$i < $nfd} {incr i} {
                append out [format "XD%s%d %s gn %s body %s %s\n" $side $i $side $side $m \
                    [sizes $wfd $l {*}[lindex $regions $i]]]
            }
        }
        append out ".ends $name\n"
        return $out
    }

    proc geometry {} {
        set region_width [snapup [expr {[r licon.1] + 2 * max([r licon.11], [r licon.5c])}]]
        # The poly contact keeps 0.235 um from the diffusion (licon.9 plus psdm.5a, which binds next to p
        # diffusion and exceeds licon.14), or more where its m1 pad must keep met1.2 from the strips.
        set pad_height [expr {[r via.1a] + 2 * [r via.5a]}]
        set gate_offset [snapup [expr {max(0.235, [r met1.2] + $pad_height / 2.0 - [r licon.1] / 2.0)}]]
        set gate_y [expr {$gate_offset + [r licon.1] / 2.0}]
        set line_height [expr {[r via.1a] + 2 * [r met2.4]}]
        set bus_y [expr {$gate_y + $line_height + [r met2.2]}]
        set tap_y [expr {$bus_y + $line_height / 2.0 + [r via.5a] + [r met1.2] + ([r ct.1] + 2 * [r met1.4]) / 2.0}]
        return [dict create region_width $region_width gate_offset $gate_offset gate_y $gate_y line_height $line_height \
            bus_y $bus_y tap_y $tap_y pad_height $pad_height]
    }

    proc island {x0 nf wf l diff diffc fet nodes gateside ytopbus ybotbus} {
        set g [geometry]
        dict with g {}
        set c [r licon.1]
        set regions {}
        set x $x0
        for {set i 0} {$i <= $nf} {incr i} {
            lappend regions [expr {$x + $region_width / 2.0}]
            set x [expr {$x + $region_width}]
            if {$i < $nf} {
                rect $fet $x 0 [expr {$x + $l}] $wf
                set x [expr {$x + $l}]
            }
        }
        set x1 $x
        rect $diff $x0 0 $x1 $wf
        set cy0 [r licon.5c]; set cy1 [expr {$wf - [r licon.5c]}]
        set ups {}; set downs {}
        foreach xc $regions dir $nodes {
            rect $diffc [expr {$xc - $c / 2}] $cy0 [expr {$xc + $c / 2}] $cy1
            rect li [expr {$xc - $c / 2}] [expr {$cy0 - [r li.5]}] [expr {$xc + $c / 2}] [expr {$cy1 + [r li.5]}]
            rect mcon [expr {$xc - $c / 2}] $cy0 [expr {$xc + $c / 2}] $cy1
            set hw [expr {[r via.1a] / 2.0 + [r via.4a]}]
            if {$dir eq "up"} {
                set ytop [expr {$ytopbus + [r via.1a] / 2.0 + [r via.5a]}]
                rect m1 [expr {$xc - $hw}] 0 [expr {$xc + $hw}] $ytop
                lappend ups $xc
            } else {
                set ybot [expr {$ybotbus - [r via.1a] / 2.0 - [r via.5a]}]
                rect m1 [expr {$xc - $hw}] $ybot [expr {$xc + $hw}] $wf
                lappend downs $xc
            }
        }
        # gate bar, pads over odd regions
        if {$gateside eq "top"} { set s 1; set yb $wf } else { set s -1; set yb 0 }
        set pc0 [expr {$yb + $s * $gate_offset}]; set pc1 [expr {$yb + $s * ($gate_offset + $c)}]
        set gates {}
        for {set i 0} {$i < $nf} {incr i} {
            lappend gates [expr {[lindex $regions $i] + $region_width / 2.0 + $l / 2.0}]
        }
        set pads {}
        for {set i 1} {$i <= $nf} {incr i 2} { lappend pads [lindex $regions $i] }
        foreach xg $gates {
            rect pc [expr {$xg - $c / 2}] $pc0 [expr {$xg + $c / 2}] $pc1
            set yfar [expr {$gateside eq "top" ? -[r poly.8] : $wf + [r poly.8]}]
            rect poly [expr {$xg - $l / 2.0}] $yfar [expr {$xg + $l / 2.0}] $pc0
        }
        set bx0 [expr {[lindex $gates 0] - $c / 2 - [r licon.8a]}]
        set bx1 [expr {[lindex $gates end] + $c / 2 + [r licon.8a]}]
        rect poly $bx0 [expr {$pc0 - $s * [r licon.8]}] $bx1 [expr {$pc1 + $s * [r licon.8]}]
        set lx0 [expr {min([lindex $gates 0], [lindex $pads 0]) - $c / 2 - [r li.5]}]
        set lx1 [expr {max([lindex $gates end], [lindex $pads end]) + $c / 2 + [r li.5]}]
        rect li $lx0 $pc0 $lx1 $pc1
        set yc [expr {$yb + $s * $gate_y}]
        set pw [expr {([r via.1a] / 2.0 + [r via.4a]) + 0.005}]
        foreach xp $pads {
            rect mcon [expr {$xp - $c / 2}] $pc0 [expr {$xp + $c / 2}] $pc1
            rect m1 [expr {$xp - $pw}] [expr {$yc - $pad_height / 2.0}] [expr {$xp + $pw}] [expr {$yc + $pad_height / 2.0}]
        }
        return [dict create ups $ups downs $downs pads $pads x0 $x0 x1 $x1 yc $yc]
    }

    proc gate_via {x y} {
        set v [expr {[v via1] / 2.0}]
        rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}]
    }

    proc line2 {y xs {vias 1}} {
        set v [expr {[r via.1a] / 2.0}]
        set hl [expr {$v + [r met2.4]}]
        set e [expr {$v + [r met2.5]}]
        set xs [lsort -real $xs]
        set x0 [expr {[lindex $xs 0] - $e}]; set x1 [expr {[lindex $xs end] + $e}]
        # met2.6
        if {($x1 - $x0) * 2 * $hl < [r met2.6]} { set x1 [expr {$x0 + [r met2.6] / (2 * $hl) + 0.01}] }
        rect m2 $x0 [expr {$y - $hl}] $x1 [expr {$y + $hl}]
        set v [expr {[v via1] / 2.0}]
        if {$vias} {
            foreach x $xs { rect via1 [expr {$x - $v}] [expr {$y - $v}] [expr {$x + $v}] [expr {$y + $v}] }
        }
        return [list $x0 [expr {$y - $hl}] $x1 [expr {$y + $hl}]]
    }

    proc draw {params} {
        set p [check $params]
        set g [geometry]
        dict with g {}
        set flavour [dict get $p flavour]
        if {$flavour eq "nfet"} {
            lassign {ndiff ndiffc nfetlvt psubdiff psubdiffcont} diff diffc fet tap tapc
        } else {
            lassign {pdiff pdiffc pfetlvt nsubdiff nsubdiffcont} diff diffc fet tap tapc
        }
        set nf [dict get $p nf]; set l [dict get $p l]
        set wf [expr {double([dict get $p w]) / $nf}]
        lassign [dummy_fingers $nf $wf] nfd wfd
        # Islands sit 0.8 um apart, well over difftap.3, so that the m2 line ends and the gate bars of two
        # neighbours clear each other without a spacing rule binding.
        set gap 0.8
        set ytb [expr {$wf + $bus_y}]
        set ybb [expr {-$bus_y}]
        set x 0.0
        set ups {}; set downs {}; set gnpads_bot {}; set gnpads_top {}
        if {[dict get $p dummies a]} {
            set d [island $x $nfd $wfd $l $diff $diffc $fet [lrepeat [expr {$nfd + 1}] up] bottom $ytb $ybb]
            lappend ups {*}[dict get $d ups]
            foreach xp [dict get $d pads] { lappend gnpads_bot $xp }
            set ygn_bot [dict get $d yc]
            set x [expr {[dict get $d x1] + $gap}]
        }
        set dirs {}
        for {set i 0} {$i <= $nf} {incr i} { lappend dirs [expr {$i % 2 == 0 ? "up" : "down"}] }
        set m [island $x $nf $wf $l $diff $diffc $fet $dirs top $ytb $ybb]
        foreach xp [dict get $m pads] { gate_via $xp [dict get $m yc] }
        lappend ups {*}[dict get $m ups]; lappend downs {*}[dict get $m downs]
        set x [expr {[dict get $m x1] + $gap}]
        set xright [dict get $m x1]
        if {[dict get $p dummies b]} {
            set d [island $x $nfd $wfd $l $diff $diffc $fet [lrepeat [expr {$nfd + 1}] down] top $ytb $ybb]
            lappend downs {*}[dict get $d downs]
            set gnpads_top [dict get $d pads]
            set ygn_top [dict get $d yc]
            set xright [dict get $d x1]
        }
        set xmin 0.0
        # buses and gate lines
        set abus [line2 $ytb $ups]
        set bbus [line2 $ybb $downs]
        set gline [line2 [dict get $m yc] [dict get $m pads] 0]
        set hl [expr {$line_height / 2.0}]
        set gn {}
        if {[llength $gnpads_bot] && [llength $gnpads_top]} {
            # The riser's centre stands met2.2 plus 0.2 um past the end of the b bus; the 0.2 um covers the
            # riser's half width of 0.13 um with some slack.
            set xr [expr {[lindex $bbus 2] + [r met2.2] + 0.2}]
            set bot [line2 $ygn_bot [concat $gnpads_bot [list $xr]] 0]
            foreach xp $gnpads_bot { gate_via $xp $ygn_bot }
            set top [line2 $ygn_top [concat $gnpads_top [list $xr]] 0]
            foreach xp $gnpads_top { gate_via $xp $ygn_top }
            rect m2 [expr {$xr - $hl}] [lindex $bot 1] [expr {$xr + $hl}] [lindex $top 3]
            set gn $bot
            set xright [expr {max($xright, [lindex $top 2])}]
        } elseif {[llength $gnpads_bot]} {
            set gn [line2 $ygn_bot $gnpads_bot 0]
            foreach xp $gnpads_bot { gate_via $xp $ygn_bot }
        } elseif {[llength $gnpads_top]} {
            set gn [line2 $ygn_top $gnpads_top 0]
            foreach xp $gnpads_top { gate_via $xp $ygn_top }
        } else {
            # no dummy: gn is a bare m2 stub
            set y [expr {-$gate_y}]
            set gn [line2 $y [list [expr {[dict get $m x0] + 0.2}]] 0]
        }
        # body tap strip
        set yt [expr {-$tap_y}]
        set c [r licon.1]
        set tx0 $xmin; set tx1 [expr {max($xright, [lindex $bbus 2], [lindex $gn 2])}]
        rect $tap $tx0 [expr {$yt - $c / 2 - [r licon.5c]}] $tx1 [expr {$yt + $c / 2 + [r licon.5c]}]
        set cx0 [expr {$tx0 + [r licon.7]}]; set cx1 [expr {$tx1 - [r licon.7]}]
        rect $tapc $cx0 [expr {$yt - $c / 2}] $cx1 [expr {$yt + $c / 2}]
        rect li [expr {$cx0 - [r li.5]}] [expr {$yt - $c / 2}] [expr {$cx1 + [r li.5]}] [expr {$yt + $c / 2}]
        rect mcon $cx0 [expr {$yt - $c / 2}] $cx1 [expr {$yt + $c / 2}]
        set tm [list [expr {$cx0 - [r met1.5]}] [expr {$yt - $c / 2 - [r met1.4]}] [expr {$cx1 + [r met1.5]}] [expr {$yt + $c / 2 + [r met1.4]}]]
        rect m1 {*}$tm
        if {$flavour eq "pfet"} {
            set e [r difftap.8]
            rect nwell [expr {$tx0 - $e}] [expr {$yt - $c / 2 - [r licon.5c] - $e}] [expr {$tx1 + $e}] \
                [expr {$wf + $gate_offset + $c + [r licon.8] + $e}]
        }
        # ports
        pin a 1 m2 {*}$abus
        pin b 2 m2 {*}$bbus
        pin g 3 m2 {*}$gline
        pin gn 4 m2 {*}$gn
        pin body 5 m1 {*}$tm
    }
}
