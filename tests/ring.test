array set least_opening {pring {1.325 2.74} nring {1.525 2.74}}
array set least_device {pring {w 0.42 l 0.15} nring {w 0.42 l 0.35}}
array set latchup {pring LU.2 nring LU.3}

proc ring_params {ring args} {
    lassign $::least_opening($ring) w h
    return [dict merge [list inner_width $w inner_height $h ring_width 0.25 device $::least_device($ring)] $args]
}

# mag rects by layer, internal units
proc mag_rects {mag} {
    set fh [open $mag]; set lines [split [read $fh] \n]; close $fh
    set out [dict create]
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[regexp {^rect (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $line -> x0 y0 x1 y1]} {
            if {$layer eq ""} { error "rect before any layer in $mag" }
            dict lappend out $layer [list $x0 $y0 $x1 $y1]
        }
    }
    if {![dict size $out]} { error "no rect in $mag" }
    return $out
}

proc layer_rects {rects layers} {
    set out {}
    foreach layer $layers {
        if {[dict exists $rects $layer]} { lappend out {*}[dict get $rects $layer] }
    }
    return $out
}

proc bbox {rects} {
    if {![llength $rects]} { error "no rect to bound" }
    lassign [lindex $rects 0] x0 y0 x1 y1
    foreach rect $rects {
        lassign $rect a b c d
        set x0 [expr {min($x0, $a)}]; set y0 [expr {min($y0, $b)}]
        set x1 [expr {max($x1, $c)}]; set y1 [expr {max($y1, $d)}]
    }
    return [list $x0 $y0 $x1 $y1]
}

# The point (internal units) is enclosed when no uncovered path leads from it to outside the rects' bbox.
proc encloses {rects x y} {
    if {![llength $rects]} { return 0 }
    lassign [bbox $rects] bx0 by0 bx1 by1
    set xs [list [expr {$bx0 - 1}] [expr {$bx1 + 1}] $x [expr {$x + 1}]]
    set ys [list [expr {$by0 - 1}] [expr {$by1 + 1}] $y [expr {$y + 1}]]
    foreach rect $rects {
        lassign $rect a b c d
        lappend xs $a $c; lappend ys $b $d
    }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    for {set i 0} {$i < $nx} {incr i} { dict set xi [lindex $xs $i] $i }
    for {set j 0} {$j < $ny} {incr j} { dict set yi [lindex $ys $j] $j }
    foreach rect $rects {
        lassign $rect a b c d
        for {set i [dict get $xi $a]} {[lindex $xs $i] < $c} {incr i} {
            for {set j [dict get $yi $b]} {[lindex $ys $j] < $d} {incr j} { set covered($i,$j) 1 }
        }
    }
    set start [list [dict get $xi $x] [dict get $yi $y]]
    if {[info exists covered([join $start ,])]} { error "the point $x $y lies on a rect" }
    set seen([join $start ,]) 1
    set todo [list $start]
    while {[llength $todo]} {
        set todo [lassign $todo cell]
        lassign $cell i j
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} { return 0 }
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set key [expr {$i + $di}],[expr {$j + $dj}]
            if {[info exists seen($key)] || [info exists covered($key)]} continue
            set seen($key) 1
            lappend todo [list [expr {$i + $di}] [expr {$j + $dj}]]
        }
    }
    return 1
}

proc ring_layers {ring} {
    set tap [dict get {pring {psubdiff psubdiffcont} nring {nsubdiff nsubdiffcont}} $ring]
    return [dict create tap $tap \
        li [list locali viali [lindex $tap 1] ndiffc pdiffc polycont] \
        m1 {metal1 viali via1}]
}

# A point just inside the ring's opening, in the gap between the bottom and left contact rows.
proc probe_point {rects ring width} {
    lassign [bbox [layer_rects $rects [dict get [ring_layers $ring] tap]]] x0 y0 x1 y1
    set band [expr {round($width / [prim::r grid])}]
    set a [expr {round([prim::r licon.5a] / [prim::r grid])}]
    return [list [expr {$x0 + $band + 20}] [expr {$y0 + $band - $a + 19}]]
}

proc ring_closed {mag ring width} {
    set rects [mag_rects $mag]
    lassign [probe_point $rects $ring $width] x y
    set out {}
    dict for {name layers} [ring_layers $ring] {
        lappend out $name [encloses [layer_rects $rects $layers] $x $y]
    }
    return $out
}

proc magic_script {name text} {
    set script [file join $::scratch $name.tcl]
    set fh [open $script w]; puts $fh "drc off\nsnap internal\n$text\nquit -noprompt"; close $fh
    set rc [catch {exec magic -dnull -noconsole -rcfile [magicrc] $script < /dev/null 2>@1} out]
    if {$rc} { error "magic script $name failed: [string range $out end-600 end]" }
}

proc um {internal} { return [format %.3fum [expr {$internal * [prim::r grid]}]] }

# Labels a point of a scratch copy's layer as probe and tells whether extraction puts it on body.
proc joins_body {mag layer x y} {
    set name [file rootname [file tail $mag]]
    set dir [file join $::scratch probe-$name-$x-$y]
    file mkdir $dir
    magic_script probe-$name "addpath [list [file dirname $mag]]\nload $name\n\
        box values [um $x] [um $y] [um [expr {$x + 1}]] [um [expr {$y + 1}]]\nlabel probe c $layer\n\
        extract path [list $dir]\nextract all"
    set ext [file join $dir $name.ext]
    if {![file exists $ext]} { error "magic wrote no $ext" }
    set fh [open $ext]; set text [read $fh]; close $fh
    if {![regexp {"probe"} $text]} { error "the probe label is not in $ext" }
    return [expr {[string match {*equiv "body" "probe"*} $text] || [string match {*equiv "probe" "body"*} $text]}]
}

proc ring_mag {set} {
    set mag [file join $::scratch mag $set.mag]
    if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
    return $mag
}

# limits
foreach ring {pring nring} {
    lassign $::least_opening($ring) w h

    test $ring-check-least {the least band and opening round the least device are accepted} -body {
        dict get [prim::${ring}::check [ring_params $ring]] ring_width
    } -result 0.25

    test $ring-check-band-one-grid-under {a band one grid under 0.25 um is refused} -body {
        refuses {prim::${ring}::check [ring_params $ring ring_width 0.245]} "*ring_width = 0.245 um is under the least 0.25 um*"
    } -result 1

    test $ring-check-width-one-grid-under "an opening one grid under $w um wide is refused" -body {
        refuses {prim::${ring}::check [ring_params $ring inner_width [expr {$w - 0.005}]]} "*inner_width*under the least $w um*"
    } -result 1

    test $ring-check-height-one-grid-under "an opening one grid under $h um high is refused" -body {
        refuses {prim::${ring}::check [ring_params $ring inner_height [expr {$h - 0.005}]]} "*inner_height*under the least $h um*"
    } -result 1

    test $ring-check-no-device-least {with no device the least opening is twice the clearance, 0.56 um} -body {
        list [dict get [prim::${ring}::check {inner_width 0.56 inner_height 0.56 device none}] device] \
            [refuses {prim::${ring}::check {inner_width 0.555 inner_height 0.56 device none}} "*under the least 0.56 um*"]
    } -result {none 1}

    test $ring-check-latchup-width "an opening 30 um across passes $latchup($ring), 30.005 um fails, width first" -body {
        list [dict get [prim::${ring}::check [ring_params $ring inner_width 30.0 inner_height 40.0]] inner_width] \
            [refuses {prim::${ring}::check [ring_params $ring inner_width 30.005 inner_height 40.0]} "*15.0 um ($latchup($ring))*"]
    } -result {30.0 1}

    test $ring-check-latchup-height "the same with the narrow side as the height" -body {
        list [dict get [prim::${ring}::check [ring_params $ring inner_width 40.0 inner_height 30.0]] inner_height] \
            [refuses {prim::${ring}::check [ring_params $ring inner_width 40.0 inner_height 30.005]} "*15.0 um ($latchup($ring))*"]
    } -result {30.0 1}

    test $ring-check-device-nokit {a device given as a word is refused} -body {
        refuses {prim::${ring}::check [ring_params $ring device nokit]} "*device must be none or a dict {w W l L}, got 'nokit'*"
    } -result 1

    test $ring-check-device-no-l {a device without l is refused} -body {
        refuses {prim::${ring}::check [ring_params $ring device {w 0.42}]} "*device must be none or a dict*"
    } -result 1

    test $ring-check-device-extra-key {a device with a key beside w and l is refused} -body {
        refuses {prim::${ring}::check [ring_params $ring device {w 0.42 l 0.35 nf 2}]} "*device must be none or a dict*"
    } -result 1

    test $ring-check-device-narrow {a device one grid under 0.42 um wide is refused} -body {
        refuses {prim::${ring}::check [ring_params $ring device {w 0.415 l 0.35}]} "*device w = 0.415 um is under 0.42 um (difftap.2)*"
    } -result 1

    test $ring-check-device-not-a-number {a device length that is not a number is refused} -body {
        refuses {prim::${ring}::check [ring_params $ring device {w 0.42 l 0.35u}]} "*device l = '0.35u' is not a number*"
    } -result 1

    test $ring-check-device-off-grid {a device width off the grid is refused} -body {
        refuses {prim::${ring}::check [ring_params $ring device {w 0.423 l 0.35}]} "*device w = 0.423 um is off the 0.005 um grid*"
    } -result 1

    test $ring-check-unknown-key {an unknown key is refused} -body {
        refuses {prim::${ring}::check [ring_params $ring flavour nokit]} "*unknown key 'flavour'*"
    } -result 1

    test $ring-check-not-a-number {a band width that is not a number is refused} -body {
        refuses {prim::${ring}::check [ring_params $ring ring_width 0.25um]} "*ring_width = '0.25um' is not a number*"
    } -result 1

    test $ring-check-nan {an opening of NaN is refused} -body {
        refuses {prim::${ring}::check [ring_params $ring inner_width NaN]} "*not a number*"
    } -result 1

    test $ring-check-not-a-dict {a parameter list that is no dict is refused} -body {
        refuses {prim::${ring}::check {inner_width 2.0 ring_width}} "*not a dict*"
    } -result 1

    test $ring-check-off-grid {an opening off the 5 nm grid is refused} -body {
        refuses {prim::${ring}::check [ring_params $ring inner_width 20.003]} "*inner_width = 20.003 um is off the 0.005 um grid*"
    } -result 1

    test $ring-around-band-under {around refuses a band under the least before drawing} -body {
        refuses {prim::${ring}::around 0.0 0.0 1.0 1.0 {ring_width 0.2}} "*ring_width = 0.2 um is under the least*"
    } -result 1

    test $ring-around-opening-given {around refuses an opening or a device in its parameters} -body {
        list [refuses {prim::${ring}::around 0.0 0.0 1.0 1.0 {inner_width 3.0}} "*around takes no inner_width*"] \
            [refuses {prim::${ring}::around 0.0 0.0 1.0 1.0 [list device $::least_device($ring)]} "*around takes no device*"]
    } -result {1 1}

    test $ring-around-not-a-dict {around refuses parameters that are no dict} -body {
        refuses {prim::${ring}::around 0.0 0.0 1.0 1.0 {ring_width}} "*not a dict*"
    } -result 1

    test $ring-netlist-no-device {with no device the subcircuit has the port body alone and no device} -body {
        set text [prim::${ring}::netlist ${ring}_bare {device none}]
        list [subckt_ports $text] [llength [devices $text]]
    } -result {body 0}
}

test nring-check-pfet-short {the nring's pfet one grid under L 0.35 um is refused} -body {
    refuses {prim::nring::check [ring_params nring device {w 0.42 l 0.345}]} "*device l = 0.345 um is under the least pfet length 0.35 um*"
} -result 1

test pring-check-nfet-short {the pring's nfet one grid under L 0.15 um is refused} -body {
    refuses {prim::pring::check [ring_params pring device {w 0.42 l 0.145}]} "*device l = 0.145 um is under the least nfet length 0.15 um*"
} -result 1

# sets
test ring-sets-flavour {every set that names a ring puts an nfet in a pring and a pfet in an nring} -body {
    set bad {}
    foreach name [prim::sets::names] {
        set entry [prim::sets::get $name]
        if {[llength $entry] ni {2 3}} { lappend bad "$name has [llength $entry] elements"; continue }
        lassign $entry prim params ring
        if {$ring eq ""} continue
        set checked [prim::${prim}::check $params]
        if {![dict exists $checked flavour]} { lappend bad "$name: no flavour key"; continue }
        set flavour [dict get $checked flavour]
        if {[dict get {nfet pring pfet nring} $flavour] ne $ring} { lappend bad "$name: $flavour in $ring" }
    }
    set bad
} -result {}

test ring-sets-switch-wrapped {the switch test cells name their rings} -body {
    lmap name {switch_min switch_mid switch_max} { lindex [prim::sets::get $name] 2 }
} -result {pring pring nring}

test ring-build-unknown-ring {prims/build.tcl refuses a set that names no ring primitive} -body {
    set copy [file join $::scratch prims-bad-ring]
    file delete -force $copy
    file copy [file join $::root prims] $copy
    set fh [open [file join $copy sets.tcl] a]
    puts $fh {set prim::sets::set(switch_bad) {switch {} nokit}}
    close $fh
    set dir [file join $::scratch mag-bad]
    set rc [catch {exec env CELL=switch_bad OUT=$dir magic -dnull -noconsole -rcfile [magicrc] \
        [file join $copy build.tcl] < /dev/null 2>@1} out]
    list $rc [string match "*names 'nokit', which is no ring*" $out] [file exists [file join $dir switch_bad.mag]]
} -result {1 1 0}

# netlists
foreach set {pring_min pring_mid pring_max nring_min nring_mid nring_max} {
    test ring-netlist-$set "$set: one device of the ring's model and the set's w and l, on d g s body" -body {
        lassign [prim::sets::get $set] ring p
        set model [dict get {pring sky130_fd_pr__nfet_01v8_lvt nring sky130_fd_pr__pfet_01v8_lvt} $ring]
        set lines [devices [prim::${ring}::netlist $set $p]]
        set line [lindex $lines 0]
        set want [list 1 [list d g s body $model] [dict get $p device w] [dict get $p device l]]
        set got [list [llength $lines] [lrange $line 1 5] [devparam $line w] [devparam $line l]]
        expr {[llength $lines] == 1 && [lrange $line 1 5] eq [lindex $want 1]
              && [devparam $line w] == [dict get $p device w] && [devparam $line l] == [dict get $p device l]
              ? 1 : "got $got, want $want"}
    } -result 1
}

# The test device is one finger with an end region each side, region_width long.
foreach set {pring_min pring_mid pring_max nring_min nring_mid nring_max} {
    test ring-junction-area-$set "$set: ad + as and pd + ps of the device give its two drawn regions" -body {
        lassign [prim::sets::get $set] ring p
        set region_width [dict get [prim::switch::geometry] region_width]
        set w [dict get $p device w]
        set line [lindex [devices [prim::${ring}::netlist $set $p]] 0]
        set area [expr {[devparam $line ad] + [devparam $line as]}]
        set perimeter [expr {[devparam $line pd] + [devparam $line ps]}]
        set want_area [expr {2 * $region_width * $w}]
        set want_perimeter [expr {2 * 2 * ($region_width + $w)}]
        expr {abs($area - $want_area) < 1e-9 && abs($perimeter - $want_perimeter) < 1e-9
              ? 1 : "emitted $area um^2 $perimeter um, drawn $want_area um^2 $want_perimeter um"}
    } -result 1
}

# drawn against emitted
foreach set {pring_min pring_mid pring_max nring_min nring_mid nring_max} {
    test ring-drawn-device-$set "$set: Magic extracts one device of the set's w and l" -body {
        lassign [prim::sets::get $set] ring p
        set mag [magic_build $set [file join $::scratch mag]]
        set drawn {}
        foreach line [magic_devices $mag] { lappend drawn [list [devparam $line w] [devparam $line l]] }
        set emitted {}
        foreach line [devices [prim::${ring}::netlist $set $p]] { lappend emitted [list [devparam $line w] [devparam $line l]] }
        expr {$drawn eq $emitted ? 1 : "drawn $drawn emitted $emitted"}
    } -result 1

    test ring-port-order-$set "$set: the port order of the built cell equals the subcircuit's" -body {
        lassign [prim::sets::get $set] ring p
        list [mag_ports [ring_mag $set]] [subckt_ports [prim::${ring}::netlist $set $p]]
    } -result {{d g s body} {d g s body}}

    test ring-closed-$set "$set: the ring is closed on the tap, on li and on metal1" -body {
        lassign [prim::sets::get $set] ring p
        ring_closed [ring_mag $set] $ring [dict get $p ring_width]
    } -result {tap 1 li 1 m1 1}
}

# margins left, bottom, right, top: the opening less the counted box, split with any odd grid step right or top
foreach {set margins} {
    pring_min {0.280 0.280 0.280 0.280}
    pring_mid {9.615 4.620 9.620 4.620}
    pring_max {13.440 16.620 13.445 16.620}
    nring_min {0.280 0.280 0.280 0.280}
    nring_mid {7.515 3.120 7.520 3.120}
    nring_max {13.190 14.620 13.195 14.620}
} {
    test ring-clearance-$set "$set: the device drawn is the box check counts, centred in the opening ($margins um)" -body {
        lassign [prim::sets::get $set] ring p
        set rects [mag_rects [ring_mag $set]]
        set g [prim::r grid]
        set band [expr {round([dict get $p ring_width] / $g)}]
        lassign [bbox [layer_rects $rects [dict get [ring_layers $ring] tap]]] x0 y0 x1 y1
        lassign [list [expr {$x0 + $band}] [expr {$y0 + $band}] [expr {$x1 - $band}] [expr {$y1 - $band}]] ox0 oy0 ox1 oy1
        set inside {}
        dict for {layer list} $rects {
            if {$layer eq "nwell"} continue
            foreach rect $list {
                lassign $rect a b c d
                if {$a >= $ox0 && $c <= $ox1 && $b >= $oy0 && $d <= $oy1} { lappend inside $rect }
            }
        }
        lassign [bbox $inside] dx0 dy0 dx1 dy1
        set drawn [lmap v [list $dx0 $dy0 $dx1 $dy1] {expr {$v * $g}}]
        set counted [prim::guardring::device_box [dict get $p device w] [dict get $p device l]]
        set same [expr {[lmap v $drawn {format %.3f $v}] eq [lmap v $counted {format %.3f $v}]}]
        list $same [lmap m [list [expr {$dx0 - $ox0}] [expr {$dy0 - $oy0}] [expr {$ox1 - $dx1}] [expr {$oy1 - $dy1}]] {
            format %.3f [expr {$m * $g}]
        }]
    } -result [list 1 $margins]
}

# a ring opened by one grid on one layer
foreach {layer type} {tap psubdiff li locali m1 metal1} {
    test ring-opened-$layer "pring_min opened one grid on $type is seen open on $layer alone" -body {
        lassign [prim::sets::get pring_min] ring p
        set mag [ring_mag pring_min]
        set rects [mag_rects $mag]
        lassign [probe_point $rects pring 0.25] x y
        lassign [bbox [layer_rects $rects {psubdiff psubdiffcont}]] x0
        set copy pring_open_$layer
        magic_script open-$layer "addpath [list [file dirname $mag]]\nload pring_min\ncellname rename pring_min $copy\n\
            box values [um [expr {$x0 - 2}]] [um $y] [um [expr {$x + 2}]] [um [expr {$y + 1}]]\nerase $type\n\
            save [list [file join $::scratch $copy]]"
        ring_closed [file join $::scratch $copy.mag] pring 0.25
    } -result [dict merge {tap 1 li 1 m1 1} [list $layer 0]]
}

test ring-encloses-empty {no rect encloses nothing} -body {
    encloses {} 0 0
} -result 0

test ring-mag-rects-garbled {reading rects from a garbled .mag fails} -body {
    set f [file join $::scratch garbled-ring.mag]
    set fh [open $f w]; puts $fh "magic\ntech sky130A\nrect 0 0 10 10"; close $fh
    refuses {mag_rects $f} "rect before any layer*"
} -result 1

# wrapped switch cells
foreach {set ring} {switch_min pring switch_mid pring switch_max nring} {
    test ring-wrapped-$set "$set: wrapped in a closed $ring, it extracts the devices of its netlist" -body {
        lassign [prim::sets::get $set] prim p
        set mag [magic_build $set [file join $::scratch mag]]
        set drawn {}
        foreach line [magic_devices $mag] { lappend drawn [list [devparam $line w] [devparam $line l]] }
        set emitted {}
        foreach line [devices [prim::switch::netlist $set $p]] { lappend emitted [list [devparam $line w] [devparam $line l]] }
        list [ring_closed $mag $ring [prim::guardring::least_width]] \
            [expr {[lsort $drawn] eq [lsort $emitted] ? 1 : "drawn [lsort $drawn] emitted [lsort $emitted]"}]
    } -result {{tap 1 li 1 m1 1} 1}
}

foreach {set ring} {switch_min pring switch_mid pring switch_max nring} {
    test ring-wrapped-body-$set "$set: the unlabelled ring's metal1 lies on body, the gate line does not" -body {
        set mag [ring_mag $set]
        set rects [mag_rects $mag]
        lassign [probe_point $rects $ring [prim::guardring::least_width]] x y
        lassign [bbox [layer_rects $rects [dict get [ring_layers $ring] tap]]] x0
        set fh [open $mag]; set text [read $fh]; close $fh
        if {![regexp {rlabel metal2 (-?\d+) (-?\d+) (-?\d+) (-?\d+) 0 g\n} $text -> gx0 gy0 gx1 gy1]} { error "no g label" }
        list [joins_body $mag metal1 [expr {$x0 + 1}] $y] \
            [joins_body $mag metal2 [expr {($gx0 + $gx1) / 2}] [expr {($gy0 + $gy1) / 2}]]
    } -result {1 0}
}
