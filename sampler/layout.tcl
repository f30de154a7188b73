set sampler_dir [file dirname [file normalize [info script]]]
source [file join $sampler_dir .. prims load.tcl]
source [file join $sampler_dir .. prims paint.tcl]
source [file join $sampler_dir params.tcl]

namespace eval layout {
    namespace path ::prim
    variable here $::sampler_dir
    variable cells {bootswitch phases sampler}

    # routing widths and pitches, um
    variable w2 0.26
    variable w3 0.4
    variable w4 0.4
    variable pitch3 0.7
    variable pitch4 0.7
    # a metal3 or metal4 pad keeps met3.6 and met4.4a areas
    variable pad_long 0.62

    # cell -> pins as port -> {layer x0 y0 x1 y1}, and bbox, in the cell's own um
    variable drawn [dict create]
    # instance -> {cell x y orient}
    variable placed [dict create]
    # net -> {layer x0 y0 x1 y1} in the top cell, where a probed net can take its label
    variable spots [dict create]
    variable recording ""

    # The right half of the sampler is drawn by the code of the left half through a mirror about the centre
    # line and a shift in y: x -> sign x, y -> y + shift.
    variable flip {1 0.0}

    proc rect {layer x0 y0 x1 y1} {
        variable flip
        lassign $flip s dy
        ::prim::rect $layer [expr {$s * $x0}] [expr {$y0 + $dy}] [expr {$s * $x1}] [expr {$y1 + $dy}]
    }

    # a rectangle of the top cell as the left half sees it
    proc unflip {rect} {
        variable flip
        lassign $flip s dy
        lassign $rect x0 y0 x1 y1
        set a [expr {$s * $x0}]; set b [expr {$s * $x1}]
        return [list [snap [expr {min($a, $b)}]] [snap [expr {$y0 - $dy}]] [snap [expr {max($a, $b)}]] [snap [expr {$y1 - $dy}]]]
    }

    proc mirrored {dy script} {
        variable flip
        set saved $flip
        set flip [list -1 $dy]
        set rc [catch {uplevel 1 $script} out opts]
        set flip $saved
        return -options $opts $out
    }

    proc record {name layer x0 y0 x1 y1} {
        variable recording
        if {$recording eq ""} return
        variable drawn
        dict set drawn $recording pins $name [list $layer {*}[lmap v [list $x0 $y0 $x1 $y1] {snap $v}]]
    }

    # subcircuit lines of sampler/CELL.spice as instance -> {nets cell}, and the ports
    proc schematic {cell} {
        variable here
        set path [file join $here $cell.spice]
        set fh [open $path]; set text [read $fh]; close $fh
        if {![regexp -line "^\\.subckt $cell (.*)$" $text -> ports]} { error "layout: $path defines no subcircuit $cell" }
        set instances [dict create]
        foreach line [split $text \n] {
            if {![regexp -nocase {^x} $line]} continue
            set words [regexp -all -inline {\S+} $line]
            dict set instances [lindex $words 0] [list [lrange $words 1 end-1] [lindex $words end]]
        }
        return [dict create ports $ports instances $instances]
    }

    # Draws primitive cell NAME from sampler/params.tcl and saves it beside the top cell.
    proc primitive {name} {
        variable drawn
        variable recording
        variable out
        if {[dict exists $drawn $name]} return
        set cells [sampler::params::cells]
        if {![dict exists $cells $name]} { error "layout: $name is no primitive cell of sampler/params.tcl" }
        lassign [dict get $cells $name] prim params
        fresh $name
        set recording $name
        prim::${prim}::draw $params
        set recording ""
        ::magic::select top cell
        dict set drawn $name bbox [lmap v [::magic::box values] {snap $v}]
        ::magic::save [file join $out $name]
    }

    # A block drawn by an earlier run is read back from its file: its labels as pins, and its bounding box.
    proc subcell {name} {
        variable drawn
        variable out
        set path [file join $out $name.mag]
        if {![file exists $path]} { error "layout: $path is not built; make it first" }
        set fh [open $path]; set lines [split [read $fh] \n]; close $fh
        if {"magscale 1 2" ni $lines} { error "layout: $path is not at magscale 1 2" }
        set layers {metal1 m1 metal2 m2 metal3 m3 metal4 m4}
        foreach line $lines {
            if {![regexp {^rlabel (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) \d+ (\S+)$} $line -> layer x0 y0 x1 y1 net]} continue
            if {![dict exists $layers $layer]} { error "layout: label $net of $name is on $layer" }
            dict set drawn $name pins $net [list [dict get $layers $layer] {*}[lmap v [list $x0 $y0 $x1 $y1] {snap [expr {$v * 0.005}]}]]
        }
        ::magic::load $name
        ::magic::select top cell
        dict set drawn $name bbox [lmap v [::magic::box values] {snap $v}]
    }

    # A ring cell is drawn in the top cell's coordinates round BOX and placed without a shift.
    proc ring {name kind box params} {
        variable drawn
        variable recording
        variable out
        variable top
        variable flip
        set saved $flip
        set box [unflip_inverse $box]
        set flip {1 0.0}
        fresh $name
        set recording $name
        set outline [prim::${kind}::around {*}$box $params]
        lassign $outline x0 y0 x1 y1
        prim::pin body 1 m1 $x0 $y0 $x1 [expr {$y0 + [dict get $params ring_width]}]
        set recording ""
        ::magic::select top cell
        dict set drawn $name bbox [lmap v [::magic::box values] {snap $v}]
        dict set drawn $name outline $outline
        ::magic::save [file join $out $name]
        ::magic::load $top
        place $name $name 0 0
        set flip $saved
        return [unflip $outline]
    }

    # a rectangle of the left half's view as drawn in the top cell
    proc unflip_inverse {rect} {
        variable flip
        lassign $flip s dy
        lassign $rect x0 y0 x1 y1
        set a [expr {$s * $x0}]; set b [expr {$s * $x1}]
        return [list [expr {min($a, $b)}] [expr {$y0 + $dy}] [expr {max($a, $b)}] [expr {$y1 + $dy}]]
    }

    proc transform {orient x y px py} {
        switch -- $orient {
            n { return [list [expr {$x + $px}] [expr {$y + $py}]] }
            v { return [list [expr {$x + $px}] [expr {$y - $py}]] }
            h { return [list [expr {$x - $px}] [expr {$y + $py}]] }
            r { return [list [expr {$x - $px}] [expr {$y - $py}]] }
            l { return [list [expr {$x - $py}] [expr {$y + $px}]] }
            default { error "layout: unknown orientation '$orient'" }
        }
    }

    proc moved {orient x y rect} {
        lassign $rect x0 y0 x1 y1
        lassign [transform $orient $x $y $x0 $y0] a b
        lassign [transform $orient $x $y $x1 $y1] c d
        return [list [snap [expr {min($a, $c)}]] [snap [expr {min($b, $d)}]] [snap [expr {max($a, $c)}]] [snap [expr {max($b, $d)}]]]
    }

    # places CELL as INSTANCE with the cell's origin at X Y; orient n, v (flipped top to bottom), h (flipped
    # left to right), r (turned half round) or l (turned a quarter to the left)
    proc place {instance cell x y {orient n}} {
        variable placed
        variable flip
        if {[dict exists $placed $instance]} { error "layout: instance $instance placed twice" }
        lassign $flip s dy
        if {$s < 0} {
            if {$orient eq "l"} { error "layout: $instance cannot be mirrored from l" }
            set orient [dict get {n h h n v r r v} $orient]
        }
        set x [expr {$s * $x}]; set y [expr {$y + $dy}]
        set how [dict get {n {} v v h h r 180 l 270} $orient]
        ::magic::getcell $cell {*}$how child 0 0 parent [fmt $x] [fmt $y]
        ::magic::identify $instance
        dict set placed $instance [list $cell $x $y $orient]
    }

    # a port of a placed instance as {layer x0 y0 x1 y1} in the top cell
    proc pin {instance port} {
        variable placed
        variable drawn
        if {![dict exists $placed $instance]} { error "layout: no instance $instance" }
        lassign [dict get $placed $instance] cell x y orient
        if {![dict exists $drawn $cell pins $port]} { error "layout: $cell has no port $port" }
        set rect [dict get $drawn $cell pins $port]
        return [list [lindex $rect 0] {*}[unflip [moved $orient $x $y [lrange $rect 1 end]]]]
    }

    proc bbox {instance} {
        variable placed
        variable drawn
        lassign [dict get $placed $instance] cell x y orient
        return [unflip [moved $orient $x $y [dict get $drawn $cell bbox]]]
    }

    proc union {boxes} {
        lassign [lindex $boxes 0] x0 y0 x1 y1
        foreach b $boxes {
            lassign $b a c e f
            set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $c)}]
            set x1 [expr {max($x1, $e)}]; set y1 [expr {max($y1, $f)}]
        }
        return [list $x0 $y0 $x1 $y1]
    }

    proc centre {rect} {
        lassign $rect layer x0 y0 x1 y1
        return [list [expr {($x0 + $x1) / 2.0}] [expr {($y0 + $y1) / 2.0}]]
    }

    # wires and vias

    proc box {layer x y w h} {
        rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
    }

    proc via {type x y} {
        set h [expr {[v $type] / 2.0}]
        rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
    }

    # vertical metal3 from y0 to y1 at x, its ends covering a via
    proc column {x y0 y1} {
        variable w3
        variable pad_long
        set lo [expr {min($y0, $y1)}]; set hi [expr {max($y0, $y1)}]
        if {$hi - $lo < $pad_long - $w3} {
            set mid [expr {($lo + $hi) / 2.0}]
            set lo [expr {$mid - ($pad_long - $w3) / 2.0}]; set hi [expr {$mid + ($pad_long - $w3) / 2.0}]
        }
        rect m3 [expr {$x - $w3 / 2.0}] [expr {$lo - $w3 / 2.0}] [expr {$x + $w3 / 2.0}] [expr {$hi + $w3 / 2.0}]
    }

    # horizontal metal4 from x0 to x1 at y
    proc trunk {y x0 x1} {
        variable w4
        variable pad_long
        set lo [expr {min($x0, $x1)}]; set hi [expr {max($x0, $x1)}]
        if {$hi - $lo < $pad_long - $w4} { set hi [expr {$lo + $pad_long - $w4}] }
        rect m4 [expr {$lo - $w4 / 2.0}] [expr {$y - $w4 / 2.0}] [expr {$hi + $w4 / 2.0}] [expr {$y + $w4 / 2.0}]
    }

    # metal2 pad and via2 up to a metal3 column
    proc up2 {x y} {
        box m2 $x $y 0.4 0.4
        via via2 $x $y
    }

    proc up3 {x y} { via via3 $x $y }

    # metal1 pad and via1 up to metal2
    proc up1 {x y} {
        box m1 $x $y 0.32 0.32
        box m2 $x $y 0.4 0.4
        via via1 $x $y
    }

    # A metal2 pin is led sideways at its own height to a via2 at column x; returns the via's y.
    proc escape {instance port x} {
        set rect [pin $instance $port]
        lassign $rect layer x0 y0 x1 y1
        if {$layer ne "m2"} { error "layout: $instance $port is on $layer, not m2" }
        set y [expr {($y0 + $y1) / 2.0}]
        rect m2 [expr {min($x0, $x)}] $y0 [expr {max($x1, $x)}] $y1
        up2 $x $y
        return $y
    }

    # The body strip of each device in a row, joined on metal1 to the ring's two sides.
    proc bodies {instances outline} {
        set strip [pin [lindex $instances 0] body]
        lassign $strip layer x0 y0 x1 y1
        foreach instance $instances {
            lassign [pin $instance body] layer a b c d
            if {abs($b - $y0) > 1e-6 || abs($d - $y1) > 1e-6} { error "layout: $instance's body strip is not in line" }
        }
        lassign $outline rx0 ry0 rx1 ry1
        rect m1 $rx0 $y0 $rx1 $y1
    }

    # An nfet whose b is its body net: a metal1 bridge from the b riser down to the body strip.
    proc tie_b {instance} {
        lassign [pin $instance b] layer x0 y0 x1 y1
        lassign [pin $instance body] layer bx0 by0 bx1 by1
        set hw [expr {[r via.1a] / 2.0 + [r via.4a]}]
        set xc [expr {($x0 + $x1) / 2.0}]
        rect m1 [expr {$xc - $hw}] $by1 [expr {min($xc + $hw, $bx1)}] [expr {$y0 + 0.1}]
    }

    # A pfet whose a is the ring's net: metal2 from the a pin left to x and up to a via1 on the ring's top side.
    proc tie_a {instance x outline band} {
        variable w2
        lassign [pin $instance a] layer x0 y0 x1 y1
        lassign $outline rx0 ry0 rx1 ry1
        set yv [expr {$ry1 - $band / 2.0}]
        rect m2 [expr {$x - $w2 / 2.0}] $y0 $x1 $y1
        rect m2 [expr {$x - $w2 / 2.0}] $y0 [expr {$x + $w2 / 2.0}] $yv
        up1 $x $yv
    }

    # a label on a shape, a port when index is given
    proc label {name layer x0 y0 x1 y1 {index ""}} {
        variable flip
        lassign $flip s dy
        set a [expr {$s * $x0}]; set b [expr {$s * $x1}]
        ::magic::box values [fmt [expr {min($a, $b)}]] [fmt [expr {$y0 + $dy}]] [fmt [expr {max($a, $b)}]] [fmt [expr {$y1 + $dy}]]
        ::magic::label $name c $layer
        if {$index ne ""} { ::magic::port make $index }
    }

    # Tracks for the trunks of a channel: spans is net -> {x0 x1}; nets whose spans keep a pitch apart share a track.
    proc tracks {spans} {
        variable w4
        variable pitch4
        set order [lsort -real -index 1 [lmap {net span} $spans {list $net [lindex $span 0] [lindex $span 1]}]]
        set ends {}
        set out [dict create]
        foreach entry $order {
            lassign $entry net x0 x1
            set k 0
            while {$k < [llength $ends] && [lindex $ends $k] + $pitch4 + $w4 > $x0 - 1e-9} { incr k }
            if {$k == [llength $ends]} { lappend ends $x1 } else { lset ends $k $x1 }
            dict set out $net $k
        }
        return $out
    }

    # bootstrapped switch

    proc bootswitch {} {
        variable pitch3
        set sch [schematic bootswitch]
        set nets [nets $sch]
        set c [prim::guardring::clearance]
        set band 0.5
        set e [r difftap.10]
        foreach name {sampler_s1 sampler_boot sampler_precharge sampler_pass sampler_pulldown sampler_discharge \
                      sampler_follow} { primitive $name }
        load_top

        # boot capacitor, its lanes at the height of the boosted node's wire
        set y_lane 6.0
        set lane [lrange [dict get $::layout::drawn sampler_boot pins t1] 1 end]
        set y_cap [expr {$y_lane - ([lindex $lane 1] + [lindex $lane 3]) / 2.0}]
        place xboot sampler_boot 0 $y_cap
        lassign [bbox xboot] capx0 capy0 capx1 capy1
        set x_cb [expr {$capx1 + [r capm.11] + 0.2}]

        # precharge and pass pfets in one n-well on ct
        set xp [expr {$x_cb + 0.2 + 1.0 + $e + $band + $c + 0.18}]
        place xprecharge sampler_precharge $xp 0
        set x_ct [expr {[right xprecharge] + $pitch3}]
        set xq [expr {$x_ct + 0.565}]
        place xpass sampler_pass $xq 0
        set nring [ring bootswitch_nring nring [union [list [bbox xprecharge] [bbox xpass]]] \
            [dict create ring_width $band]]
        bodies {xprecharge xpass} $nring

        # loop nfets
        set xa [expr {[lindex $nring 2] + $e + 1.0 + $band + $c + 0.015}]
        set xa [expr {max($xa, $xq + 0.945 + 0.55 + 2 * $pitch3 + 0.565)}]
        place xpulldown sampler_pulldown $xa 0
        set xb [expr {$xa + 0.745 + 0.55 + 2 * $pitch3 + 0.565}]
        place xdischarge sampler_discharge $xb 0
        set xc [expr {$xb + 0.745 + 0.55 + $pitch3 + 0.565}]
        place xfollow sampler_follow $xc 0
        set pring [ring bootswitch_pring pring [union [list [bbox xpulldown] [bbox xdischarge] [bbox xfollow]]] \
            [dict create ring_width $band]]
        bodies {xpulldown xdischarge xfollow} $pring
        tie_b xpulldown
        tie_b xdischarge

        # input switch in its tub
        set xs [expr {$xc + 0.745 + 0.55 + $pitch3 + 0.2 + 0.3 + 0.2 + 1.405}]
        set xs [expr {max($xs, [lindex $pring 2] + 0.5 + 2.12)}]
        place xs1 sampler_s1 $xs 0
        lassign [bbox xs1] sx0 sy0 sx1 sy1
        set x_right [expr {$sx1 + 0.5}]

        # risers to the channel above the row
        set hooks {}
        lappend hooks [list [net $nets xprecharge a] [hook xprecharge a [expr {$xp - 0.565}]]]
        lappend hooks [list [net $nets xprecharge g] [hook xprecharge g [right xprecharge]]]
        lappend hooks [list [net $nets xpass g] [hook xpass g [expr {[lindex [pin xpass g] 3] + 0.55}]]]
        lappend hooks [list [net $nets xpass b] [hook xpass b [expr {[lindex [pin xpass g] 3] + 0.55 + $pitch3}]]]
        foreach inst {xpulldown xdischarge xfollow} {
            set xg [expr {[lindex [pin $inst g] 3] + 0.55}]
            lappend hooks [list [net $nets $inst a] [hook $inst a [expr {[lindex [pin $inst a] 1] - 0.55}]]]
            lappend hooks [list [net $nets $inst g] [hook $inst g $xg]]
        }
        lappend hooks [list [net $nets xpulldown b] [hook xpulldown b \
            [expr {[lindex [pin xpulldown g] 3] + 0.55 + $pitch3}]]]
        lappend hooks [list [net $nets xfollow b] [hook xfollow b [expr {[lindex [pin xfollow g] 3] + 0.55 + $pitch3}]]]
        lappend hooks [list [net $nets xs1 g] [hook xs1 g [expr {[lindex [pin xs1 g] 3] + 0.55}]]]

        # S1's drain and p-well, the input
        set well [pin xs1 pwell]
        set x_in [expr {([lindex $well 1] + [lindex $well 3]) / 2.0}]
        set y_in [escape xs1 d $x_in]
        up1 $x_in $y_in
        lappend hooks [list [net $nets xs1 d] [list $x_in $y_in]]

        # tub ring to vdd
        set tubring [pin xs1 ring]
        set x_ring [expr {([lindex $tubring 1] + [lindex $tubring 3]) / 2.0}]
        set y_ring [expr {[lindex $tubring 4] - 0.4}]
        up1 $x_ring $y_ring
        up2 $x_ring $y_ring
        lappend hooks [list [net $nets xs1 ring] [list $x_ring $y_ring]]

        # boosted node: the capacitor's top lane on metal4 over the pfets, and the n-well ring on it
        set ct [net $nets xprecharge b]
        hook xprecharge b $x_ct
        hook xpass a $x_ct
        column $x_ct [lindex [centre [pin xprecharge b]] 1] $y_lane
        up3 $x_ct $y_lane
        set x_well [expr {[lindex $nring 0] + $band / 2.0}]
        up1 $x_well $y_lane
        up2 $x_well $y_lane
        column $x_well $y_lane $y_lane
        up3 $x_well $y_lane
        set top_lane [pin xboot t1]
        rect m4 [lindex $top_lane 3] [lindex $top_lane 2] [expr {$x_ct + 0.2}] [lindex $top_lane 4]
        label $ct m4 [expr {$x_ct - 0.2}] [lindex $top_lane 2] [expr {$x_ct + 0.2}] [lindex $top_lane 4]

        # bottom plate: its lane on metal2 to a riser beside the array
        set bottom_lane [pin xboot b1]
        rect m2 [lindex $bottom_lane 3] [lindex $bottom_lane 2] [expr {$x_cb + 0.2}] [lindex $bottom_lane 4]
        up2 $x_cb $y_lane
        lappend hooks [list [net $nets xboot b1] [list $x_cb $y_lane]]

        # dummies to the loop's ring, on metal3 under the row
        set dum [pin xboot dum]
        set y_dum [expr {([lindex $dum 2] + [lindex $dum 4]) / 2.0}]
        set x_tie [expr {[lindex $pring 0] + $band / 2.0}]
        set y_tie [expr {[lindex $pring 1] + $band / 2.0}]
        rect m3 [expr {[lindex $dum 3] - 1.0}] [expr {$y_dum - 0.2}] [expr {$x_tie + 0.2}] [expr {$y_dum + 0.2}]
        column $x_tie $y_dum $y_tie
        up1 $x_tie $y_tie
        up2 $x_tie $y_tie

        # channel
        set top_pin [expr {max([lindex [bbox xprecharge] 3], [lindex $nring 3] + $e)}]
        set spans [spans $hooks]
        foreach port {hold vdd vss} { dict lappend spans $port $x_right }
        set tracks [tracks [dict map {n xs} $spans {list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]}]]
        set y0 [expr {$top_pin + 0.6}]
        set ytrack [dict map {n k} $tracks {expr {$y0 + $k * 0.7}}]
        foreach entry $hooks {
            lassign $entry n at
            lassign $at x y
            column $x $y [dict get $ytrack $n]
            up3 $x [dict get $ytrack $n]
        }
        dict for {n xs} $spans {
            trunk [dict get $ytrack $n] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
        }
        foreach n {g cb} {
            set y [dict get $ytrack $n]
            set x [lindex [dict get $spans $n] 0]
            label $n m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }

        # ports
        set y_top [expr {max($capy1, [tcl::mathfunc::max {*}[dict values $ytrack]] + 0.2)}]
        set y_in_trunk [dict get $ytrack [net $nets xs1 d]]
        column $x_in $y_in_trunk $y_top
        set index 0
        foreach port [dict get $sch ports] {
            incr index
            switch -- $port {
                in { label in m3 [expr {$x_in - 0.2}] [expr {$y_top - 0.4}] [expr {$x_in + 0.2}] $y_top $index }
                out {
                    set s [pin xs1 s]
                    rect m2 [lindex $s 1] [lindex $s 2] [expr {$x_right + 0.2}] [lindex $s 4]
                    label out m2 [expr {$x_right - 0.2}] [lindex $s 2] [expr {$x_right + 0.2}] [lindex $s 4] $index
                }
                default {
                    set y [dict get $ytrack $port]
                    label $port m4 [expr {$x_right - 0.2}] [expr {$y - 0.2}] [expr {$x_right + 0.2}] [expr {$y + 0.2}] $index
                }
            }
        }
    }

    # clock phases

    proc phases {} {
        set sch [schematic phases]
        set nets [nets $sch]
        set c [prim::guardring::clearance]
        set band 0.5
        set e [r difftap.10]
        # gates from the clock input along the delay line, a gate's pfets over its nfets
        set gates {
            {xclkp xclkn}
            {xtrackpa xtrackpb xtrackna xtracknb}
            {xtrack1p xtrack1n}
            {xearlyp xearlyn}
            {xearlybp xearlybn}
            {xtrack2p xtrack2n}
            {xholdp xholdn}
            {xtrack3p xtrack3n}
            {xtrack4p xtrack4n}
            {xtrack5p xtrack5n}
            {xresetpa xresetpb xresetna xresetnb}
            {xreset1p xreset1n}
            {xresetdp xresetdn}
        }
        # The outputs leave through a gap in both rows near the middle, so that the sampler can take them
        # down its centre line.
        set gap_after {xtrack2p xtrack2n}
        set outputs {reset early earlyb hold}
        variable pitch4
        set listed [concat {*}$gates]
        foreach inst [dict keys [dict get $sch instances]] {
            if {$inst ni $listed} { error "layout: phases has no place for $inst" }
        }
        foreach inst $listed {
            if {![dict exists $sch instances $inst]} { error "layout: phases places $inst, which its schematic lacks" }
            primitive [cell $sch $inst]
        }
        load_top

        # slots: a pfet over an nfet, two of each side by side in a nor
        set plan {}
        set x 0.0
        foreach gate $gates {
            set n [expr {[llength $gate] / 2}]
            for {set k 0} {$k < $n} {incr k} {
                lappend plan [list [lindex $gate $k] [lindex $gate [expr {$n + $k}]] [expr {$x + $k * 2.76}] $k $n]
            }
            set x [expr {$x + ($n == 1 ? 3.5 : 6.25)}]
            if {$gate eq $gap_after} {
                set xgap [expr {$x - 3.5 + 2.195}]
                set x [expr {$x + [llength $outputs] * $pitch4}]
            }
        }
        set xout [dict create]
        set k 0
        foreach port $outputs { dict set xout $port [expr {$xgap + [incr k] * $pitch4}] }

        # nfet row, sources on its ring
        foreach entry $plan {
            lassign $entry p nf xo
            place $nf [cell $sch $nf] $xo 0
        }
        set nfets [lmap entry $plan {lindex $entry 1}]
        set pring [ring phases_pring pring [union [lmap i $nfets {bbox $i}]] [dict create ring_width $band]]
        bodies $nfets $pring
        foreach inst $nfets {
            if {[net $nets $inst b] ne "vss"} { error "layout: $inst's b is not on vss" }
            tie_b $inst
        }

        # channel: nfet drains come up into it, inputs pass through it, pfet drains come down into it
        set xleft [expr {min([lindex $pring 0], -0.18 - $c - $band - $e)}]
        set spans [dict create]
        foreach entry $plan {
            lassign $entry p nf xo k n
            dict lappend spans [net $nets $nf a] [expr {$xo - 0.565}]
            dict lappend spans [net $nets $nf g] [expr {$xo + 1.495}]
            if {$n == 1 || $k == 1} { dict lappend spans [net $nets $p b] [expr {$xo + 2.195}] }
        }
        dict lappend spans clk $xleft
        dict for {port x} $xout { dict lappend spans $port $x }
        set spans [dict map {n xs} $spans {list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]}]
        set tracks [tracks $spans]
        set y0 [expr {[lindex $pring 3] + 0.6}]
        set ytrack [dict map {n k} $tracks {expr {$y0 + $k * 0.7}}]
        set ytop [expr {[tcl::mathfunc::max {*}[dict values $ytrack]] + 0.2 + 0.5}]

        # pfet row in its ring
        set yp [expr {$ytop + $e + $band + $c + 1.515}]
        foreach entry $plan {
            lassign $entry p nf xo
            place $p [cell $sch $p] $xo $yp
        }
        set pfets [lmap entry $plan {lindex $entry 0}]
        set nring [ring phases_nring nring [union [lmap i $pfets {bbox $i}]] [dict create ring_width $band]]
        bodies $pfets $nring

        foreach entry $plan next [lrange $plan 1 end] {
            lassign $entry p nf xo k n
            if {[net $nets $p a] eq "vdd"} { tie_a $p [expr {$xo - 0.565}] $nring $band }
            set x [expr {$xo - 0.565}]
            set yt [dict get $ytrack [net $nets $nf a]]
            column $x [escape $nf a $x] $yt
            up3 $x $yt
            if {[net $nets $p g] ne [net $nets $nf g]} { error "layout: $p and $nf take different inputs" }
            set x [expr {$xo + 1.495}]
            column $x [escape $nf g $x] [escape $p g $x]
            up3 $x [dict get $ytrack [net $nets $nf g]]
            set x [expr {$xo + 2.195}]
            if {$n == 1 || $k == 1} {
                set yt [dict get $ytrack [net $nets $p b]]
                column $x [escape $p b $x] $yt
                up3 $x $yt
            } else {
                # series node of the nor's pfets
                set pb [lindex $next 0]
                if {[net $nets $p b] ne [net $nets $pb a]} { error "layout: $p and $pb do not share a node" }
                set y0 [escape $p b $x]
                set y1 [escape $pb a $x]
                column $x $y0 $y1
                set y [expr {($y0 + $y1) / 2.0}]
                label [net $nets $p b] m3 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }
        dict for {port x} $xout {
            set y [dict get $ytrack $port]
            column $x [expr {[lindex $pring 1] + 0.2}] $y
            up3 $x $y
        }
        dict for {n span} $spans {
            set y [dict get $ytrack $n]
            trunk $y {*}$span
            if {$n ni [dict get $sch ports]} {
                set x [lindex $span 0]
                label $n m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
            }
        }

        # ports
        set index 0
        foreach port [dict get $sch ports] {
            incr index
            switch -- $port {
                vdd {
                    lassign $nring x0 y0 x1 y1
                    rect m1 $x0 [expr {$y1 - $band}] $x1 [expr {$y1 + $e}]
                    label vdd m1 $x0 [expr {$y1 - $band}] $x1 [expr {$y1 + $e}] $index
                }
                vss {
                    lassign $pring x0 y0 x1 y1
                    label vss m1 $x0 $y0 $x1 [expr {$y0 + $band}] $index
                }
                clk {
                    set y [dict get $ytrack clk]
                    label clk m4 [expr {$xleft - 0.2}] [expr {$y - 0.2}] [expr {$xleft + 0.2}] [expr {$y + 0.2}] $index
                }
                default {
                    set x [dict get $xout $port]
                    set y [lindex $pring 1]
                    label $port m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}] $index
                }
            }
        }
    }

    # sampler

    proc sampler {} {
        variable pitch3
        set sch [schematic sampler]
        # the ports of each primitive as this drawing connects them
        set nets [nets $sch]
        set roles {
            xhold {t1 tp b1 voutp t2 tn b2 voutn dum vss}
            xs2p {a vcm b voutp g early gn earlyb body vss} xs2n {a vcm b voutn g early gn earlyb body vss}
            xs3p {a tp b vcm g reset gn vss body vss} xs3n {a tn b vcm g reset gn vss body vss}
        }
        dict for {inst role} $roles {
            if {![dict exists $nets $inst] || [dict get $nets $inst] ne $role} {
                error "layout: the sampler draws $inst as $role, but its schematic has [expr {[dict exists $nets $inst] ? [dict get $nets $inst] : {no such instance}}]"
            }
            primitive [cell $sch $inst]
        }
        set blocks {
            xbootp {{vinp tp hold vdd vss} bootswitch} xbootn {{vinn tn hold vdd vss} bootswitch}
            xphases {{clk early earlyb hold reset vdd vss} phases}
        }
        dict for {inst entry} $blocks {
            if {![dict exists $sch instances $inst] || [dict get $sch instances $inst] ne $entry} {
                error "layout: the sampler draws $inst as $entry, but its schematic has [expr {[dict exists $sch instances $inst] ? [dict get $sch instances $inst] : {no such instance}}]"
            }
        }
        if {[dict size [dict get $sch instances]] != [dict size $roles] + [dict size $blocks]} {
            error "layout: the sampler's schematic has instances that the drawing does not place: [dict keys [dict get $sch instances]]"
        }
        foreach name {bootswitch phases} { subcell $name }
        load_top
        set boot [dict get $::layout::drawn bootswitch]
        set ph [dict get $::layout::drawn phases]
        set c [prim::guardring::clearance]
        set band 0.5

        # rails and the hold trunk at the heights of the bootswitch's inner pins, the other phases under them
        foreach port {vdd hold vss out} { set y_$port [lindex [centre [dict get $boot pins $port]] 1] }
        set ytrunk [dict create early [expr {$y_vdd - $pitch3}] earlyb [expr {$y_vdd - 2 * $pitch3}] \
            reset [expr {$y_vdd - 3 * $pitch3}]]

        # phases on the centre line, its outputs leaving its bottom edge there
        set outputs {reset early earlyb hold}
        set xs [lmap port $outputs {lindex [centre [dict get $ph pins $port]] 0}]
        set x_gc [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0}]
        set y_ph [expr {$y_vss + 0.8 - [lindex [dict get $ph bbox] 1]}]
        place xphases phases [snap [expr {-$x_gc}]] $y_ph
        lassign [bbox xphases] px0 py0 px1 py1

        # bootswitches, their inner edges towards phases; the wider side of phases sets the gap
        set edge [expr {max(-$px0, $px1) + 2.7}]
        set x_boot [expr {-$edge - [lindex [dict get $boot bbox] 2]}]
        place xbootp bootswitch $x_boot 0
        mirrored 0 { place xbootn bootswitch $x_boot 0 }
        lassign [bbox xbootp] bx0 by0 bx1 by1

        # Holding array turned a quarter to the left, so that its two lanes run down the centre line, the
        # top plates leaving upwards and the bottom plates downwards. The top-plate risers keep capm.11 to it.
        set hold [dict get $::layout::drawn [cell $sch xhold]]
        set y1 [lindex [centre [dict get $hold pins t1]] 1]
        set y2 [lindex [centre [dict get $hold pins t2]] 1]
        set y_a [expr {$y_out - 1.6 - [lindex [dict get $hold bbox] 2]}]
        place xhold [cell $sch xhold] [snap [expr {($y1 + $y2) / 2.0}]] [snap $y_a] l
        lassign [bbox xhold] ax0 ay0 ax1 ay1
        set half_a [expr {max(-$ax0, $ax1)}]

        # side columns, capm.11 from the array's units, and the rows under S2
        set x_side [snap [expr {-$half_a - 1.3}]]
        set sides [dict create early $x_side earlyb [expr {$x_side - $pitch3}] vcm [expr {$x_side - 2 * $pitch3}] \
            vss [expr {$x_side - 3 * $pitch3}]]

        # S2 of each side under the array, in one ring
        set cell [dict get $::layout::drawn [cell $sch xs2n]]
        lassign [dict get $cell bbox] sx0 sy0 sx1 sy1
        lassign [lrange [pin xhold t1] 1 end] lx0 ly0 lx1 ly1
        set x_lane [expr {($lx0 + $lx1) / 2.0}]
        # The two S2 stand apart, so that the outputs do not run down side by side: their coupling counts twice.
        set x_s2 [snap [expr {$lx0 - 2.0 - $sx1}]]
        set y_s2 [snap [expr {$ay0 - 0.3 - $band - $c + $sy0}]]
        place xs2p [cell $sch xs2p] $x_s2 $y_s2 v
        mirrored 0 { place xs2n [cell $sch xs2n] $x_s2 $y_s2 v }
        set ring2 [ring sampler_s2_pring pring [union [list [bbox xs2p] [bbox xs2n]]] [dict create ring_width $band]]
        bodies {xs2p xs2n} $ring2
        set y_rows [expr {[lindex $ring2 1] - 0.6}]
        set rows [dict create early $y_rows earlyb [expr {$y_rows - $pitch3}] vcm [expr {$y_rows - 2 * $pitch3}] \
            vss [expr {$y_rows - 3 * $pitch3}]]
        set y_bottom [expr {[dict get $rows vss] - 0.6}]
        set y_top [expr {max($py1, $by1)}]

        # the two halves
        set plan [dict create ytrunk $ytrunk sides $sides rows $rows y_bottom $y_bottom y_top $y_top y_out $y_out \
            y_vss $y_vss ring2 $ring2 ports [dict get $sch ports] sch $sch]
        half p $plan
        mirrored 0 { half n $plan }

        # rails and hold between the bootswitches
        foreach port {vdd hold vss} {
            set y [set y_$port]
            trunk $y [expr {-$edge - 0.2}] [expr {$edge + 0.2}]
        }

        # phase outputs down the centre line to their trunks
        dict set ytrunk hold $y_hold
        foreach port $outputs {
            lassign [pin xphases $port] layer x0 y0 x1 y1
            set x [expr {($x0 + $x1) / 2.0}]
            set y [dict get $ytrunk $port]
            column $x $y $y0
            up3 $x $y
            spot $port m4 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
        }

        # phases to the rails
        lassign [pin xphases vss] layer x0 y0 x1 y1
        set yb [expr {($y0 + $y1) / 2.0}]
        foreach x {-12.0 12.0} {
            up1 $x $yb
            up2 $x $yb
            column $x $y_vss $yb
            up3 $x $y_vss
        }
        lassign [pin xphases vdd] layer x0 y0 x1 y1
        set yb [expr {($y0 + $y1) / 2.0}]
        foreach x [list [expr {-$edge + 2.1}] [expr {$edge - 2.1}]] {
            rect m1 [expr {min($x - 0.2, $x0)}] $y0 [expr {max($x + 0.2, $x1)}] $y1
            up1 $x $yb
            up2 $x $yb
            column $x $y_vdd [expr {$x < 0 ? $y_top - 0.2 : $yb}]
            up3 $x $y_vdd
        }
        set x_vdd [expr {-$edge + 2.1}]

        # clock from the top edge
        lassign [pin xphases clk] layer x0 y0 x1 y1
        set x_clk [expr {-$edge + 2.8}]
        set y [expr {($y0 + $y1) / 2.0}]
        trunk $y $x_clk $x1
        up3 $x_clk $y
        column $x_clk $y [expr {$y_top - 0.2}]

        # ports on the edges
        set index 0
        foreach port [dict get $sch ports] {
            incr index
            switch -- $port {
                vcm { set x [dict get $sides vcm]; set y $y_bottom }
                clk { set x $x_clk; set y [expr {$y_top - 0.4}] }
                vdd { set x $x_vdd; set y [expr {$y_top - 0.4}] }
                vss { set x [dict get $sides vss]; set y $y_bottom }
                default continue
            }
            label $port m3 [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$y + 0.4}] $index
        }
        foreach port {vcm vss} { column [dict get $sides $port] [expr {$y_bottom + 0.2}] [dict get $rows $port] }

        # Every net that a deck probes is labelled in the top cell, because under a layout fault signoff finds
        # only those. A net inside a block gets a patch of its own metal over the block's label.
        variable spots
        variable here
        source [file join $here .. benches probes.tcl]
        foreach net [probes::listed [file join $here probed.txt]] {
            set parts [split $net .]
            if {[llength $parts] == 1} {
                if {![dict exists $spots $net]} { error "layout: probed net $net has no place for a label" }
                label $net {*}[dict get $spots $net]
            } elseif {[llength $parts] == 2} {
                lassign $parts instance inner
                set rect [pin $instance $inner]
                rect {*}$rect
                label ${instance}_$inner {*}$rect
            } else {
                error "layout: probed net $net lies more than one level down"
            }
        }
    }

    # One half of the sampler as the left half sees it: the top plate from the bootswitch to its lane and to S3,
    # the bottom plate from its lane to S2 and down to the port, and S2's and S3's gates and vcm along the side.
    proc half {side plan} {
        variable pitch3
        dict with plan {}
        set c [prim::guardring::clearance]
        set band 0.5
        set s2 xs2$side; set s3 xs3$side; set bs xboot$side
        set k [dict get {p 1 n 2} $side]
        lassign [pin xhold t$k] layer lx0 ly0 lx1 ly1
        set x_lane [expr {($lx0 + $lx1) / 2.0}]
        lassign [bbox xhold] ax0 ay0 ax1 ay1

        # S2's gates and vcm drop beside it to the rows under the ring
        lassign [pin $s2 a] layer ax0 ay0 ax1 ay1
        lassign [pin $s2 g] layer gx0 gy0 gx1 gy1
        lassign [pin $s2 gn] layer nx0 ny0 nx1 ny1
        set drops [dict create vcm [expr {$ax0 - 0.9}] earlyb [expr {$nx0 - 0.3}] early [expr {max($gx1, $ax1) + 0.34}]]

        # bottom plate: the lane on metal2 down to S2's b, and beside S2 to the bottom edge, clear of the early drop
        lassign [pin $s2 b] layer x0 y0 x1 y1
        rect m2 [expr {$x1 - 0.1}] $y0 $lx1 $y1
        rect m2 $lx0 $y0 $lx1 [expr {$ly0 + 0.1}]
        set x_port [snap [expr {max([lindex [bbox $s2] 2] + 0.3, [dict get $drops early] + 0.5)}]]
        if {$x_port + 0.13 + 0.14 > $lx0} { error "layout: the output of side $side has no room between S2 and its lane" }
        rect m2 [expr {$x_port - 0.13}] $y_bottom [expr {$x_port + 0.13}] $y1
        set index [expr {[lsearch $ports vout$side] + 1}]
        label vout$side m2 [expr {$x_port - 0.13}] $y_bottom [expr {$x_port + 0.13}] [expr {$y_bottom + 0.4}] $index

        # top plate: the lane on metal4 up out of the array and across to the bootswitch's output
        rect m4 $lx0 [expr {$ly1 - 0.1}] $lx1 [expr {$y_out + 0.2}]
        lassign [pin $bs out] layer x0 y0 x1 y1
        set x_up [expr {$x1 + 2 * $pitch3}]
        rect m2 [expr {$x1 - 0.1}] $y0 $x_up $y1
        up2 $x_up $y_out
        column $x_up $y_out $y_out
        up3 $x_up $y_out
        trunk $y_out $x_up $x_lane
        spot t$side m4 [expr {$x_lane - 0.2}] [expr {$y_out - 0.2}] [expr {$x_lane + 0.2}] [expr {$y_out + 0.2}]

        # the drops run out under the ring to the side columns
        foreach {net port} {vcm a earlyb gn early g} {
            set x [dict get $drops $net]
            set y [escape $s2 $port $x]
            set y_row [dict get $rows $net]
            column $x $y_row $y
            up3 $x $y_row
            trunk $y_row $x [dict get $sides $net]
            up3 [dict get $sides $net] $y_row
        }

        # S3 left of the side columns, over the top plate's wire
        set cell [dict get $::layout::drawn [cell $sch $s3]]
        lassign [dict get $cell bbox] sx0 sy0 sx1 sy1
        set a3 [dict get $cell pins a]
        set x_s3 [snap [expr {[dict get $sides vss] - 2.0 - $c - $band - $sx1}]]
        set y_s3 [snap [expr {$y_out + 1.2 - [lindex $a3 2]}]]
        place $s3 [cell $sch $s3] $x_s3 $y_s3
        set ring3 [ring sampler_${s3}_pring pring [bbox $s3] [dict create ring_width $band]]
        bodies $s3 $ring3
        lassign [pin $s3 a] layer x0 y0 x1 y1
        set x_p [expr {$x0 - 0.55}]
        set y [escape $s3 a $x_p]
        column $x_p $y $y_out
        up3 $x_p $y_out
        set y_b [escape $s3 b [dict get $sides vcm]]
        lassign [pin $s3 g] layer x0 y0 x1 y1
        set x_r [expr {$x1 + 0.55}]
        set y [escape $s3 g $x_r]
        column $x_r $y [dict get $ytrunk reset]
        up3 $x_r [dict get $ytrunk reset]
        trunk [dict get $ytrunk reset] $x_r 0

        # side columns up to the phase trunks, to S3's vcm and to the rails
        foreach net {early earlyb} {
            set x [dict get $sides $net]
            set y [dict get $ytrunk $net]
            column $x [dict get $rows $net] $y
            up3 $x $y
            trunk $y $x 0
        }
        # vcm crosses to the other half above the array, under the reset trunk
        set x_vc [dict get $sides vcm]
        set y_vc [expr {[dict get $ytrunk reset] - $pitch3}]
        column $x_vc [dict get $rows vcm] $y_vc
        up3 $x_vc $y_vc
        trunk $y_vc $x_vc 0
        set x_vs [dict get $sides vss]
        column $x_vs [dict get $rows vss] $y_vss
        up3 $x_vs $y_vss

        # vss to the rings and to the array's dummies
        lassign $ring2 x0 y0 x1 y1
        set x [snap [expr {([dict get $drops earlyb] + [dict get $drops early]) / 2.0}]]
        set y [expr {$y0 + $band / 2.0}]
        up1 $x $y
        up2 $x $y
        column $x $y [dict get $rows vss]
        up3 $x [dict get $rows vss]
        trunk [dict get $rows vss] $x $x_vs
        lassign $ring3 x0 y0 x1 y1
        set y [expr {$y0 + $band / 2.0}]
        set x [expr {$x1 - $band / 2.0}]
        up1 $x $y
        up2 $x $y
        column $x $y $y
        up3 $x $y
        trunk $y $x $x_vs
        up3 $x_vs $y
        lassign [bbox xhold] hx0 hy0 hx1 hy1
        set y [expr {($hy0 + $hy1) / 2.0}]
        up3 [expr {$hx0 + 0.3}] $y
        trunk $y [expr {$hx0 + 0.3}] $x_vs
        up3 $x_vs $y

        # input from the top edge
        lassign [pin $bs in] layer x0 y0 x1 y1
        set x_in [expr {($x0 + $x1) / 2.0}]
        column $x_in $y0 [expr {$y_top - 0.2}]
        set index [expr {[lsearch $ports vin$side] + 1}]
        label vin$side m3 [expr {$x_in - 0.2}] [expr {$y_top - 0.4}] [expr {$x_in + 0.2}] $y_top $index
    }

    # a place on a net's metal where its label can go, in the top cell's coordinates
    proc spot {net layer x0 y0 x1 y1} {
        variable spots
        variable flip
        dict set spots $net [list $layer {*}[unflip_inverse [list $x0 $y0 $x1 $y1]]]
    }

    # instance -> port -> net, the ports of each primitive in its own order
    proc nets {sch} {
        set out [dict create]
        dict for {inst entry} [dict get $sch instances] {
            lassign $entry nets cell
            set cells [sampler::params::cells]
            if {![dict exists $cells $cell]} continue
            lassign [dict get $cells $cell] prim params
            set ports [prim::${prim}::ports {*}[expr {$prim eq "switch" ? {} : [list $params]}]]
            if {[llength $ports] != [llength $nets]} { error "layout: $inst has [llength $nets] nets for ports $ports" }
            foreach port $ports n $nets { dict set out $inst $port $n }
        }
        return $out
    }

    proc net {nets inst port} { return [dict get $nets $inst $port] }

    proc cell {sch inst} { return [lindex [dict get $sch instances $inst] 1] }

    # the first riser slot right of every metal2 port line of a switch
    proc right {inst} {
        return [expr {max([lindex [pin $inst a] 3], [lindex [pin $inst g] 3], [lindex [pin $inst b] 3]) + 0.55}]
    }

    proc hook {inst port x} { return [list $x [escape $inst $port $x]] }

    proc spans {hooks} {
        set out [dict create]
        foreach entry $hooks {
            lassign $entry n at
            dict lappend out $n [lindex $at 0]
        }
        return $out
    }

    proc load_top {} {
        variable top
        fresh $top
    }

    # a new empty cell, whatever a former run left in the output folder
    proc fresh {name} {
        variable out
        file delete [file join $out $name.mag]
        if {$name in [::magic::cellname list allcells]} { error "layout: cell $name is drawn twice" }
        ::magic::load $name -silent
    }

    proc build {cell} {
        variable cells
        variable out
        variable top
        if {$cell ni $cells} { error "layout: unknown cell '$cell' (known: $cells)" }
        set top $cell
        ::magic::drc off
        ::magic::snap internal
        ::magic::units microns
        ::magic::addpath $out
        $cell
        ::magic::load $cell
        ::magic::select top cell
        ::magic::save [file join $out $cell]
    }
}

if {[catch {
    set layout::out $env(OUT)
    file mkdir $layout::out
    rename ::prim::pin ::prim::pin_label
    proc ::prim::pin {name index layer x0 y0 x1 y1} {
        ::layout::record $name $layer $x0 $y0 $x1 $y1
        ::prim::pin_label $name $index $layer $x0 $y0 $x1 $y1
    }
    layout::build $env(CELL)
} err]} {
    puts stderr "layout.tcl: $err\n$::errorInfo"
    exit 1
}
exit 0
