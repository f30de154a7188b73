set tbase {inner_width 1.27 inner_height 2.46 device {w 0.42 l 0.15}}
proc tub {args} { return [dict merge $::tbase $args] }

test dnwtub-check-min-ok {the least opening around a least nfet, 1.27 x 2.46 um, is accepted} -body {
    set p [prim::dnwtub::check [tub]]
    list [dict get $p inner_width] [dict get $p inner_height]
} -result {1.27 2.46}

test dnwtub-check-width-one-grid-under {an opening one grid narrower than 1.27 um is refused} -body {
    refuses {prim::dnwtub::check [tub inner_width 1.265]} "*inner_width = 1.265 um is under the least opening of 1.27 um*"
} -result 1

test dnwtub-check-height-one-grid-under {an opening one grid lower than 2.46 um is refused} -body {
    refuses {prim::dnwtub::check [tub inner_height 2.455]} "*inner_height = 2.455 um is under the least opening of 2.46 um*"
} -result 1

test dnwtub-check-width-follows-l {at l 0.5 um the least width grows by 0.35 um: 1.62 um passes, 1.615 um not} -body {
    set device {w 0.42 l 0.5}
    list [dict get [prim::dnwtub::check [tub inner_width 1.62 device $device]] inner_width] \
        [refuses {prim::dnwtub::check [tub inner_width 1.615 device $device]} "*under the least opening of 1.62 um*"]
} -result {1.62 1}

test dnwtub-check-height-follows-w {at w 8 um the least height is 10.04 um: 10.035 um is refused} -body {
    set device {w 8.0 l 0.15}
    list [dict get [prim::dnwtub::check [tub inner_height 10.04 device $device]] inner_height] \
        [refuses {prim::dnwtub::check [tub inner_height 10.035 device $device]} "*under the least opening of 10.04 um*"]
} -result {10.04 1}

test dnwtub-check-empty-min-ok {an empty tub at 0.43 um, the least that keeps nwell.2a across the hole, passes} -body {
    dict get [prim::dnwtub::check {inner_width 0.43 inner_height 0.43 device none}] inner_width
} -result 0.43

test dnwtub-check-empty-one-grid-under {an empty tub one grid under 0.43 um in either side is refused} -body {
    list [refuses {prim::dnwtub::check {inner_width 0.425 inner_height 0.43 device none}} "*inner_width*(nwell.2a*"] \
        [refuses {prim::dnwtub::check {inner_width 0.43 inner_height 0.425 device none}} "*inner_height*(nwell.2a*"]
} -result {1 1}

# The diffusion's farthest point from the tap contacts is the lesser of its x and y reaches; each axis binds in turn.
test dnwtub-check-latchup-x {x binds: 30.21 um passes, 30.215 um is over the 14.915 um reach (LU.2.1)} -body {
    set device {w 2.0 l 0.5}
    list [dict get [prim::dnwtub::check [tub inner_width 30.21 inner_height 40.0 device $device]] inner_width] \
        [refuses {prim::dnwtub::check [tub inner_width 30.215 inner_height 40.0 device $device]} "*over 14.915 um (LU.2.1)*"]
} -result {30.21 1}

test dnwtub-check-latchup-y {y binds: 29.71 um passes, 29.715 um is over the reach} -body {
    set device {w 2.0 l 0.5}
    list [dict get [prim::dnwtub::check [tub inner_width 40.0 inner_height 29.71 device $device]] inner_height] \
        [refuses {prim::dnwtub::check [tub inner_width 40.0 inner_height 29.715 device $device]} "*over 14.915 um (LU.2.1)*"]
} -result {29.71 1}

test dnwtub-check-device-l-under {a device one grid under L 0.15 um is refused} -body {
    refuses {prim::dnwtub::check [tub device {w 0.42 l 0.145}]} "*device l = 0.145 um is under the least nfet length 0.15*"
} -result 1

test dnwtub-check-device-w-under {a device one grid under W 0.42 um is refused} -body {
    refuses {prim::dnwtub::check [tub device {w 0.415 l 0.15}]} "*device w = 0.415 um is under 0.42 um (difftap.2)*"
} -result 1

test dnwtub-check-nokit {a device named nokit is refused} -body {
    refuses {prim::dnwtub::check [tub device nokit]} "*device must be none or a dict {w W l L}, got 'nokit'*"
} -result 1

test dnwtub-check-device-extra-key {a device with a key besides w and l is refused} -body {
    refuses {prim::dnwtub::check [tub device {w 0.42 l 0.15 nf 2}]} "*device must be none or a dict*"
} -result 1

test dnwtub-check-device-not-a-dict {a device that is no dict is refused} -body {
    refuses {prim::dnwtub::check [tub device {w 0.42 l}]} "*device must be none or a dict*"
} -result 1

test dnwtub-check-unknown-key {an unknown key is refused} -body {
    refuses {prim::dnwtub::check [tub ring_width 2.0]} "*unknown key 'ring_width'*"
} -result 1

test dnwtub-check-not-a-number {an opening that is not a number is refused} -body {
    refuses {prim::dnwtub::check [tub inner_width 2u]} "*inner_width = '2u' is not a number*"
} -result 1

test dnwtub-check-nan {an opening of NaN is refused} -body {
    refuses {prim::dnwtub::check [tub inner_height NaN]} "*inner_height = 'NaN' is not a number*"
} -result 1

test dnwtub-check-device-not-a-number {a device width that is not a number is refused} -body {
    refuses {prim::dnwtub::check [tub device {w 1u l 0.15}]} "*device w = '1u' is not a number*"
} -result 1

test dnwtub-check-not-a-dict {a parameter list that is no dict is refused} -body {
    refuses {prim::dnwtub::check {inner_width 1.27 inner_height}} "*not a dict*"
} -result 1

test dnwtub-check-off-grid {an opening off the 5 nm grid is refused} -body {
    refuses {prim::dnwtub::check [tub inner_width 1.273]} "*inner_width = 1.273 um is off the 0.005 um grid*"
} -result 1

test dnwtub-check-device-off-grid {a device length off the grid is refused} -body {
    refuses {prim::dnwtub::check [tub device {w 0.42 l 0.152}]} "*device l = 0.152 um is off the 0.005 um grid*"
} -result 1

# netlists
test dnwtub-netlist-empty {an empty tub has the ports pwell ring and no device} -body {
    set text [prim::dnwtub::netlist t {inner_width 0.43 inner_height 0.43 device none}]
    list [subckt_ports $text] [llength [devices $text]]
} -result {{pwell ring} 0}

foreach set {dnwtub_min dnwtub_mid dnwtub_max} {
    test dnwtub-netlist-$set "$set: one nfet_01v8_lvt of the set's w and l, its body on pwell" -body {
        lassign [prim::sets::get $set] prim p
        set lines [devices [prim::dnwtub::netlist $set $p]]
        lassign [lindex $lines 0] name d g s b model
        list [llength $lines] $d $g $s $b $model \
            [expr {[devparam [lindex $lines 0] w] == [dict get $p device w]}] \
            [expr {[devparam [lindex $lines 0] l] == [dict get $p device l]}]
    } -result {1 d g s pwell sky130_fd_pr__nfet_01v8_lvt 1 1}
}

# The device is one finger with an end region each side, region_width long.
foreach set {dnwtub_min dnwtub_mid dnwtub_max} {
    test dnwtub-junction-area-$set "$set: ad + as and pd + ps of the device give its two drawn regions" -body {
        lassign [prim::sets::get $set] prim p
        set region_width [dict get [prim::switch::geometry] region_width]
        set w [dict get $p device w]
        set line [lindex [devices [prim::dnwtub::netlist $set $p]] 0]
        set area [expr {[devparam $line ad] + [devparam $line as]}]
        set perimeter [expr {[devparam $line pd] + [devparam $line ps]}]
        set want_area [expr {2 * $region_width * $w}]
        set want_perimeter [expr {2 * 2 * ($region_width + $w)}]
        expr {abs($area - $want_area) < 1e-9 && abs($perimeter - $want_perimeter) < 1e-9
              ? 1 : "emitted $area um^2 $perimeter um, drawn $want_area um^2 $want_perimeter um"}
    } -result 1
}

# layout rectangles
proc mag_rects {mag layers} {
    set fh [open $mag]; set lines [split [read $fh] \n]; close $fh
    if {[lsearch -exact $lines "magscale 1 2"] < 0} { error "$mag: no 'magscale 1 2' line" }
    set out {}
    set layer ""
    foreach line $lines {
        if {[regexp {^<< (\S+) >>$} $line -> layer]} continue
        if {[string match "rect *" $line]} {
            if {[llength $line] != 5 || [lsearch -not [lmap v [lrange $line 1 4] {string is integer -strict $v}] 1] >= 0} {
                error "$mag: unreadable line '$line'"
            }
            if {$layer in $layers} { lappend out [lrange $line 1 4] }
        }
    }
    return $out
}

proc touch {a b} {
    lassign $a ax0 ay0 ax1 ay1; lassign $b bx0 by0 bx1 by1
    set ox [expr {min($ax1, $bx1) - max($ax0, $bx0)}]; set oy [expr {min($ay1, $by1) - max($ay0, $by0)}]
    expr {$ox >= 0 && $oy >= 0 && $ox + $oy > 0}
}

proc components {rects} {
    set left $rects
    set out {}
    while {[llength $left]} {
        set group [list [lindex $left 0]]
        set left [lrange $left 1 end]
        for {set i 0} {$i < [llength $group]} {incr i} {
            set keep {}
            foreach r $left {
                if {[touch [lindex $group $i] $r]} { lappend group $r } else { lappend keep $r }
            }
            set left $keep
        }
        lappend out $group
    }
    return $out
}

# Fills the space around the seed across one component; returns the filled box, or {} if the fill gets out.
proc enclosed {rects sx sy} {
    set xs {}; set ys {}
    foreach r $rects { lassign $r x0 y0 x1 y1; lappend xs $x0 $x1; lappend ys $y0 $y1 }
    set xs [lsort -integer -unique $xs]; set ys [lsort -integer -unique $ys]
    set xs [list [expr {[lindex $xs 0] - 1}] {*}$xs [expr {[lindex $xs end] + 1}]]
    set ys [list [expr {[lindex $ys 0] - 1}] {*}$ys [expr {[lindex $ys end] + 1}]]
    set nx [expr {[llength $xs] - 1}]; set ny [expr {[llength $ys] - 1}]
    set start {}
    for {set i 0} {$i < $nx} {incr i} {
        for {set j 0} {$j < $ny} {incr j} {
            set cx [expr {([lindex $xs $i] + [lindex $xs $i+1]) / 2.0}]
            set cy [expr {([lindex $ys $j] + [lindex $ys $j+1]) / 2.0}]
            set full($i,$j) 0
            foreach r $rects {
                lassign $r x0 y0 x1 y1
                if {$cx > $x0 && $cx < $x1 && $cy > $y0 && $cy < $y1} { set full($i,$j) 1; break }
            }
            if {$sx >= [lindex $xs $i] && $sx < [lindex $xs $i+1] && $sy >= [lindex $ys $j] && $sy < [lindex $ys $j+1]} {
                set start [list $i $j]
            }
        }
    }
    if {$start eq "" || $full([join $start ,])} { return {} }
    set queue [list $start]; set seen([join $start ,]) 1
    lassign $start i0 j0; set i1 $i0; set j1 $j0
    while {[llength $queue]} {
        lassign [lindex $queue 0] i j
        set queue [lrange $queue 1 end]
        if {$i == 0 || $j == 0 || $i == $nx - 1 || $j == $ny - 1} { return {} }
        set i0 [expr {min($i0, $i)}]; set i1 [expr {max($i1, $i)}]; set j0 [expr {min($j0, $j)}]; set j1 [expr {max($j1, $j)}]
        foreach {di dj} {1 0 -1 0 0 1 0 -1} {
            set k "[expr {$i + $di}],[expr {$j + $dj}]"
            if {[info exists seen($k)] || $full($k)} continue
            set seen($k) 1
            lappend queue [list [expr {$i + $di}] [expr {$j + $dj}]]
        }
    }
    return [list [lindex $xs $i0] [lindex $ys $j0] [lindex $xs $i1+1] [lindex $ys $j1+1]]
}

# boxes held by the closed loops of these layers around the middle of the cell, innermost first
proc loops {mag layers} {
    set all [mag_rects $mag {dnwell nwell}]
    if {![llength $all]} { error "$mag: no well" }
    set xs {}; set ys {}
    foreach r $all { lassign $r x0 y0 x1 y1; lappend xs $x0 $x1; lappend ys $y0 $y1 }
    set sx [expr {([tcl::mathfunc::min {*}$xs] + [tcl::mathfunc::max {*}$xs]) / 2.0 + 0.25}]
    set sy [expr {([tcl::mathfunc::min {*}$ys] + [tcl::mathfunc::max {*}$ys]) / 2.0 + 0.25}]
    set out {}
    foreach group [components [mag_rects $mag $layers]] {
        set box [enclosed $group $sx $sy]
        if {[llength $box]} { lappend out $box }
    }
    return [lsort -command {apply {{a b} {expr {([lindex $a 2] - [lindex $a 0]) - ([lindex $b 2] - [lindex $b 0])}}}} $out]
}

# a copy with a slot of one grid cut through every shape left of x1, at height y
proc slotted {mag copy x1 y} {
    set fh [open $mag]; set lines [split [read $fh] \n]; close $fh
    set out {}
    foreach line $lines {
        if {![string match "rect *" $line]} { lappend out $line; continue }
        lassign [lrange $line 1 4] x0 y0 xa ya
        if {$x0 >= $x1 || $y0 >= $y + 1 || $ya <= $y} { lappend out $line; continue }
        if {$y0 < $y} { lappend out "rect $x0 $y0 $xa $y" }
        if {$ya > $y + 1} { lappend out "rect $x0 [expr {$y + 1}] $xa $ya" }
        if {$xa > $x1} { lappend out "rect $x1 $y $xa [expr {$y + 1}]" }
    }
    set fh [open $copy w]; puts -nonewline $fh [join $out \n]; close $fh
    return $copy
}

# p-well and deep n-well areas of a node in Magic's .ext, the first two of its resist classes
proc well_areas {ext name} {
    set fh [open $ext]; set lines [split [read $fh] \n]; close $fh
    set classes [lsearch -inline -glob $lines "resistclasses *"]
    if {[lrange $classes 1 2] ne {4400000 2200000}} { error "$ext: resist classes are not p-well and deep n-well first: '$classes'" }
    set node [lsearch -inline -glob $lines "node \"$name\" *"]
    if {[llength $node] < 11} { error "$ext: no node '$name'" }
    return [list [lindex $node 7] [lindex $node 9]]
}

set tub_groups {
    ptap {psubdiff psubdiffcont} 1
    ntap {nsubdiff nsubdiffcont} 1
    li {locali psubdiffcont nsubdiffcont viali ndiffc polycont} 2
    m1 {metal1 viali via1} 2
    nwell {nwell} 1
}

foreach set {dnwtub_min dnwtub_mid dnwtub_max} {
    test dnwtub-loops-$set "$set: both tap loops, their li and m1 straps and the n-well ring are closed" -body {
        lassign [prim::sets::get $set] prim p
        set mag [magic_build $set [file join $::scratch mag]]
        set bad {}
        foreach {name layers want} $::tub_groups {
            set n [llength [loops $mag $layers]]
            if {$n != $want} { lappend bad "$name: $n closed loops, want $want" }
        }
        lassign [lindex [loops $mag {psubdiff psubdiffcont}] 0] x0 y0 x1 y1
        list $bad [expr {abs(($x1 - $x0) * 0.005 - [dict get $p inner_width]) < 1e-6}] \
            [expr {abs(($y1 - $y0) * 0.005 - [dict get $p inner_height]) < 1e-6}]
    } -result {{} 1 1}

    test dnwtub-loops-opened-$set "$set: a copy slotted one grid through the left side is seen open in every layer" -body {
        set mag [file join $::scratch mag $set.mag]
        if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
        lassign [lindex [loops $mag {psubdiff psubdiffcont}] 0] x0 y0 x1 y1
        set copy [slotted $mag [file join $::scratch $set-open.mag] $x0 [expr {($y0 + $y1) / 2}]]
        set got {}
        foreach {name layers want} $::tub_groups { lappend got [llength [loops $copy $layers]] }
        set got
    } -result {0 0 0 0 0}

    test dnwtub-drawn-device-$set "$set: Magic extracts the set's nfet, gate on g, body on pwell" -body {
        lassign [prim::sets::get $set] prim p
        set mag [file join $::scratch mag $set.mag]
        if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
        set lines [magic_devices $mag]
        lassign [lindex $lines 0] name d g s b model
        list [llength $lines] [lsort [list $d $s]] $g $b $model \
            [expr {[devparam [lindex $lines 0] w] == [dict get $p device w]}] \
            [expr {[devparam [lindex $lines 0] l] == [dict get $p device l]}]
    } -result {1 {d s} g pwell sky130_fd_pr__nfet_01v8_lvt 1 1}

    test dnwtub-wells-$set "$set: port ring's node holds the deep n-well, port pwell's the p-well inside the ring" -body {
        set mag [file join $::scratch mag $set.mag]
        if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
        set ext [file join $::scratch ext-$set $set.ext]
        if {![file exists $ext]} { magic_devices $mag }
        set deep 0
        foreach r [mag_rects $mag dnwell] { lassign $r x0 y0 x1 y1; incr deep [expr {($x1 - $x0) * ($y1 - $y0)}] }
        lassign [lindex [loops $mag nwell] 0] x0 y0 x1 y1
        list [expr {[lindex [well_areas $ext ring] 1] == $deep}] [expr {[lindex [well_areas $ext pwell] 0] == ($x1 - $x0) * ($y1 - $y0)}]
    } -result {1 1}

    test dnwtub-port-order-$set "$set: the port order of the built cell equals the subcircuit's" -body {
        lassign [prim::sets::get $set] prim p
        set mag [file join $::scratch mag $set.mag]
        if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
        list [mag_ports $mag] [subckt_ports [prim::dnwtub::netlist $set $p]]
    } -result [list {d g s pwell ring} {d g s pwell ring}]
}

# draws a tub of the given parameters into NAME.mag, as build.tcl draws a set
proc tub_build {name params dir} {
    file mkdir $dir
    set script [file join $dir build-$name.tcl]
    set fh [open $script w]
    puts $fh "source [list [file join $::root prims load.tcl]]\nsource [list [file join $::root prims paint.tcl]]"
    puts $fh "drc off\nsnap internal\ncellname rename (UNNAMED) [list $name]\nprim::dnwtub::draw [list $params]"
    puts $fh "save [list [file join $dir $name]]\nquit -noprompt"
    close $fh
    set rc [catch {exec magic -dnull -noconsole -rcfile [magicrc] $script < /dev/null 2>@1} out]
    set mag [file join $dir $name.mag]
    if {$rc || ![file exists $mag]} { error "magic build of $name failed: [string range $out end-600 end]" }
    return $mag
}

source [file join $::root sampler params.tcl]
set tub_cells {}
foreach set {dnwtub_min dnwtub_mid dnwtub_max} { lappend tub_cells $set [lindex [prim::sets::get $set] 1] }
lappend tub_cells sampler_s1 [lindex [dict get [sampler::params::cells] sampler_s1] 1]

# Margins left, right, bottom, top from the P+ loop's opening: the diffusion's in x, the m1 risers' in y. At the
# least opening they are difftap.3 and met1.2; otherwise the opening less the extent, centred to the grid.
foreach {cell margins} {
    dnwtub_min {0.270 0.270 0.140 0.140}
    dnwtub_mid {0.270 0.270 0.140 0.140}
    dnwtub_max {14.565 14.565 13.225 13.225}
    sampler_s1 {0.270 0.270 0.140 0.140}
} {
    test dnwtub-clearance-$cell "$cell: the drawn diffusion width and m1 reach are the extent that check counts,\
        with margins $margins um" -body {
        set p [dict get $::tub_cells $cell]
        set mag [file join $::scratch mag $cell.mag]
        if {![file exists $mag]} {
            if {$cell eq "sampler_s1"} {
                set mag [tub_build $cell $p [file join $::scratch mag]]
            } else {
                set mag [magic_build $cell [file join $::scratch mag]]
            }
        }
        lassign [prim::dnwtub::extent [dict get $p device]] width reach
        lassign [lindex [loops $mag {psubdiff psubdiffcont}] 0] x0 y0 x1 y1
        set dx {}; set dy {}; set my {}
        foreach r [mag_rects $mag {ndiff ndiffc nmoslvt}] {
            lappend dx [lindex $r 0] [lindex $r 2]
            lappend dy [lindex $r 1] [lindex $r 3]
        }
        foreach r [mag_rects $mag {metal1 viali via1}] {
            if {[lindex $r 0] > $x0 && [lindex $r 2] < $x1} { lappend my [lindex $r 1] [lindex $r 3] }
        }
        lassign [list [tcl::mathfunc::min {*}$dx] [tcl::mathfunc::max {*}$dx]] left right
        lassign [list [tcl::mathfunc::min {*}$dy] [tcl::mathfunc::max {*}$dy]] bottom top
        lassign [list [tcl::mathfunc::min {*}$my] [tcl::mathfunc::max {*}$my]] low high
        set drawn [lmap v [list [expr {$right - $left}] [expr {$bottom - $low}] [expr {$high - $top}]] {
            format %.3f [expr {$v * 0.005}]
        }]
        list [expr {$drawn eq [lmap v [list $width $reach $reach] { format %.3f $v }]}] \
            [lmap v [list [expr {$left - $x0}] [expr {$x1 - $right}] [expr {$low - $y0}] [expr {$y1 - $high}]] {
                format %.3f [expr {$v * 0.005}]
            }]
    } -result [list 1 $margins]
}

test dnwtub-mag-rects-garbled {reading rectangles from a .mag with a cut-off rect line fails} -body {
    set f [file join $::scratch garbled-tub.mag]
    set fh [open $f w]; puts $fh "magic\ntech sky130A\nmagscale 1 2\n<< nwell >>\nrect 0 0 10"; close $fh
    refuses {mag_rects $f nwell} "*unreadable line 'rect 0 0 10'*"
} -result 1

test dnwtub-mag-rects-scale {a .mag at another scale is refused rather than read in wrong units} -body {
    set f [file join $::scratch scale-tub.mag]
    set fh [open $f w]; puts $fh "magic\ntech sky130A\n<< nwell >>\nrect 0 0 10 10"; close $fh
    refuses {mag_rects $f nwell} "*no 'magscale 1 2' line*"
} -result 1

test dnwtub-well-areas-no-node {reading the well areas of a node the .ext does not hold fails} -body {
    set f [file join $::scratch nonode.ext]
    set fh [open $f w]; puts $fh "tech sky130A\nresistclasses 4400000 2200000 950000\nnode \"a\" 1 1 0 0 m1 0 0 0 0"; close $fh
    refuses {well_areas $f ring} "*no node 'ring'*"
} -result 1
