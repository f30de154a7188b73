namespace eval ringcheck { variable library 1 }
source [file join $::root checks ringcheck.tcl]

proc ringcheck_run {mag {script ""}} {
    if {$script eq ""} { set script [file join $::root checks ringcheck.tcl] }
    set env_mag [expr {$mag eq "" ? {} : [list MAG=$mag]}]
    set rc [catch {exec env -u MAG {*}$env_mag magic -dnull -noconsole -rcfile [magicrc] $script < /dev/null 2>@1} out opts]
    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "ringcheck did not run: $out" }
        set status [lindex $code 2]
    }
    set lines {}
    foreach line [split $out \n] {
        if {[string match "ringcheck:*" $line]} { lappend lines $line }
    }
    return [list $status $lines]
}

proc ring_case {name} {
    set dir [file join $::scratch ringcases]
    if {![file exists [file join $dir ringcase_metal.mag]]} {
        set rc [catch {exec env OUT=$dir magic -dnull -noconsole -rcfile [magicrc] \
            [file join $::root tests cases ringcases.tcl] < /dev/null 2>@1} out]
        if {$rc} { error "tests/cases/ringcases.tcl failed: [string range $out end-600 end]" }
    }
    return [file join $dir $name.mag]
}

proc ring_miss {what x y cell} {
    return "ringcheck: guard ring missing around $what at ($x, $y) um in $cell"
}

# drawn cases
test ringcheck-closed {an nfet inside a closed P+ ring passes} -body {
    ringcheck_run [ring_case ringcase_closed]
} -result {0 {{ringcheck: ringcase_closed passed (1 devices, 0 tubs)}}}

test ringcheck-gap-one-grid {a P+ ring with a gap of one grid (5 nm) is a miss naming the device} -body {
    ringcheck_run [ring_case ringcase_gap]
} -result [list 1 [list [ring_miss "nfet nmoslvt" 1.400 1.200 ringcase_gap]]]

test ringcheck-contact-bridge {a ring closed only by its tap contact passes (psubdiffcont counts as tap)} -body {
    ringcheck_run [ring_case ringcase_contact]
} -result {0 {{ringcheck: ringcase_contact passed (1 devices, 0 tubs)}}}

test ringcheck-inner-abut {a channel touching the ring's inner edge passes} -body {
    ringcheck_run [ring_case ringcase_inner_abut]
} -result {0 {{ringcheck: ringcase_inner_abut passed (1 devices, 0 tubs)}}}

test ringcheck-outer-abut {a channel touching the ring's outer edge from outside is a miss} -body {
    ringcheck_run [ring_case ringcase_outer_abut]
} -result [list 1 [list [ring_miss "nfet nmoslvt" 3.000 1.200 ringcase_outer_abut]]]

test ringcheck-outer-one-grid {a channel one grid outside the ring is a miss} -body {
    ringcheck_run [ring_case ringcase_outer_grid]
} -result [list 1 [list [ring_miss "nfet nmoslvt" 3.005 1.200 ringcase_outer_grid]]]

test ringcheck-straddle {a channel painted across the ring cuts it and is a miss} -body {
    ringcheck_run [ring_case ringcase_straddle]
} -result [list 1 [list [ring_miss "nfet nmoslvt" 2.600 1.200 ringcase_straddle]]]

test ringcheck-corner-only {a ring whose sides meet at a corner only is open} -body {
    ringcheck_run [ring_case ringcase_corner]
} -result [list 1 [list [ring_miss "nfet nmoslvt" 1.400 1.200 ringcase_corner]]]

set two_misses [list 1 [list [ring_miss "nfet nmos" 1.000 2.000 CELL] [ring_miss "nfet nmoslvt" 2.000 1.000 CELL]]]
foreach order {ab ba} {
    test ringcheck-two-misses-$order "two unringed nfets drawn in order $order: both reported, sorted by x" -body {
        ringcheck_run [ring_case ringcase_two_$order]
    } -result [string map [list CELL ringcase_two_$order] $two_misses]
}

test ringcheck-two-misses-swapped {the two nfets with their places swapped: the order follows the places} -body {
    ringcheck_run [ring_case ringcase_two_swapped]
} -result [list 1 [list [ring_miss "nfet nmoslvt" 1.000 2.000 ringcase_two_swapped] \
    [ring_miss "nfet nmos" 2.000 1.000 ringcase_two_swapped]]]

test ringcheck-pfet-in-pring {a pfet inside a P+ ring only is a miss} -body {
    ringcheck_run [ring_case ringcase_pfet_pring]
} -result [list 1 [list [ring_miss "pfet pmoslvt" 1.400 1.200 ringcase_pfet_pring]]]

test ringcheck-pfet-in-nring {a pfet inside a closed N+ ring in an n-well passes} -body {
    ringcheck_run [ring_case ringcase_pfet_nring]
} -result {0 {{ringcheck: ringcase_pfet_nring passed (1 devices, 0 tubs)}}}

# innermost ring
test ringcheck-inner-kept {an nfet in its P+ ring and a pfet in its N+ ring, both inside an outer P+ ring, pass} -body {
    ringcheck_run [ring_case ringcase_inner_kept]
} -result {0 {{ringcheck: ringcase_inner_kept passed (2 devices, 0 tubs)}}}

test ringcheck-inner-deleted {the same with the nfet's P+ ring deleted: the outer ring holds the pfet, a miss naming the nfet} -body {
    ringcheck_run [ring_case ringcase_inner_deleted]
} -result [list 1 [list [ring_miss "nfet nmoslvt" 2.500 2.300 ringcase_inner_deleted]]]

test ringcheck-pring-in-nring {an nfet in its P+ ring inside an outer N+ ring passes} -body {
    ringcheck_run [ring_case ringcase_pring_in_nring]
} -result {0 {{ringcheck: ringcase_pring_in_nring passed (1 devices, 0 tubs)}}}

test ringcheck-nring-in-pring {an nfet in an N+ ring inside an outer P+ ring is a miss: the innermost ring is N+} -body {
    ringcheck_run [ring_case ringcase_nring_in_pring]
} -result [list 1 [list [ring_miss "nfet nmoslvt" 2.900 2.800 ringcase_nring_in_pring]]]

test ringcheck-nested-prings {an nfet inside two nested P+ rings passes} -body {
    ringcheck_run [ring_case ringcase_nested_prings]
} -result {0 {{ringcheck: ringcase_nested_prings passed (1 devices, 0 tubs)}}}

test ringcheck-mixed {a P+ ring holding an nfet and an unringed pfet: both are named, the nfet for the pfet in its ring} -body {
    ringcheck_run [ring_case ringcase_mixed]
} -result [list 1 [list [ring_miss "nfet nmoslvt" 1.500 1.800 ringcase_mixed] \
    [ring_miss "pfet pmoslvt" 5.200 1.800 ringcase_mixed]]]

test ringcheck-tub-open {a tub without its n-well ring is reported, not the nfet inside it} -body {
    ringcheck_run [ring_case ringcase_tub_open]
} -result [list 1 [list [ring_miss tub 0.000 0.000 ringcase_tub_open]]]

test ringcheck-tub-ringed {a tub with a closed N+ loop round its p-well passes, its nfet without a P+ ring} -body {
    ringcheck_run [ring_case ringcase_tub_ringed]
} -result {0 {{ringcheck: ringcase_tub_ringed passed (1 devices, 1 tubs)}}}

test ringcheck-tub-gap {a tub whose N+ loop has a one-grid gap is reported} -body {
    ringcheck_run [ring_case ringcase_tub_gap]
} -result [list 1 [list [ring_miss tub 0.000 0.000 ringcase_tub_gap]]]

test ringcheck-hier-pass {a device in a subcell inside the parent's ring passes (the layout is flattened)} -body {
    ringcheck_run [ring_case ringcase_parent]
} -result {0 {{ringcheck: ringcase_parent passed (1 devices, 0 tubs)}}}

test ringcheck-hier-gap {a device in a subcell, the parent's ring cut: the miss is placed in the parent's coordinates} -body {
    ringcheck_run [ring_case ringcase_parent_gap]
} -result [list 1 [list [ring_miss "nfet nmoslvt" 1.400 1.200 ringcase_parent_gap]]]

test ringcheck-no-device {a cell with paint but no device and no tub passes} -body {
    ringcheck_run [ring_case ringcase_metal]
} -result {0 {{ringcheck: ringcase_metal passed (0 devices, 0 tubs)}}}

# unreadable layouts
foreach {name reason} {
    empty   "the file is empty"
    garbled "the first line is not 'magic'"
    cut     "no '<< end >>' line, the file is cut short"
    badrect "line 8 is not understood: 'rect -100 -100 130'"
    nokit   "the layout names tech nokit, not sky130A"
} {
    test ringcheck-unreadable-$name "ringcase_$name.mag exits 2 saying why" -body {
        ringcheck_run [file join $::root tests cases ringcase_$name.mag]
    } -result [list 2 [list "ringcheck: cannot read [file join $::root tests cases ringcase_$name.mag]: $reason"]]
}

test ringcheck-no-paint {a well-formed cell with no paint is empty (exit 2)} -body {
    ringcheck_run [file join $::root tests cases ringcase_nopaint.mag]
} -result {2 {{ringcheck: ringcase_nopaint is empty}}}

test ringcheck-missing-file {a layout that does not exist exits 2} -body {
    set mag [file join $::scratch nosuchcell.mag]
    ringcheck_run $mag
} -result [list 2 [list "ringcheck: cannot read [file join $::scratch nosuchcell.mag]: no such file"]]

test ringcheck-missing-subcell {a layout whose subcell's file is gone exits 2} -body {
    ringcheck_run [ring_case ringcase_orphan]
} -result [list 2 [list "ringcheck: cannot read [ring_case ringcase_orphan]:\
 subcell ringcase_gone (used in ringcase_orphan.mag) is not found"]]

test ringcheck-cut-subcell {a layout whose subcell's file is cut short exits 2, though Magic reads the rest} -body {
    ringcheck_run [ring_case ringcase_broken]
} -result [list 2 [list "ringcheck: cannot read [ring_case ringcase_broken]:\
 subcell ringcase_spoilt.mag: no '<< end >>' line, the file is cut short"]]

test ringcheck-mag-unset {no MAG in the environment exits 2} -body {
    ringcheck_run ""
} -result {2 {{ringcheck: cannot read the layout: MAG is not set}}}

# a copy of the script NAME.tcl in the scratch folder with TEXT put before its main block
proc ringcheck_copy {name text} {
    set fh [open [file join $::root checks ringcheck.tcl]]; set script [read $fh]; close $fh
    set anchor "if {!\[info exists ::ringcheck::library\]}"
    set at [string first $anchor $script]
    if {$at < 0} { error "no main block in checks/ringcheck.tcl" }
    set copy [file join $::scratch $name.tcl]
    set fh [open $copy w]
    puts -nonewline $fh [string range $script 0 $at-1]
    puts $fh $text
    puts -nonewline $fh [string range $script $at end]
    close $fh
    return $copy
}

test ringcheck-crash {an error inside the check (injected into a copy of the script) exits 2, not 0} -body {
    set copy [ringcheck_copy ringcheck_crash "proc ::ringcheck::check {rects} { error {injected fault} }"]
    ringcheck_run [ring_case ringcase_closed] $copy
} -result {2 {{ringcheck: failed: injected fault}}}

test ringcheck-no-tcllib {a Magic that cannot find tcllib's fileutil (hidden in a copy of the script) exits 2} -body {
    set copy [ringcheck_copy ringcheck_no_tcllib "package forget fileutil\nset ::auto_path {}"]
    ringcheck_run [ring_case ringcase_closed] $copy
} -result {2 {{ringcheck: failed: can't find package fileutil}}}

# A copy of the script prints the folder that fileutil makes for the flattened layout.
test ringcheck-scratch-removed {the scratch folder is made in TMPDIR and is gone after the run} -body {
    set tmp [file join $::scratch ringcheck-tmp]
    file mkdir $tmp
    set copy [ringcheck_copy ringcheck_scratch [join {
        "package require fileutil"
        "rename fileutil::maketempdir fileutil::maketempdir_kit"
        "proc fileutil::maketempdir {args} {"
        "    set dir \[fileutil::maketempdir_kit {*}\$args\]"
        "    puts \"ringcheck: scratch \$dir\""
        "    return \$dir"
        "}"} \n]]
    set kept [expr {[info exists ::env(TMPDIR)] ? [list $::env(TMPDIR)] : {}}]
    set ::env(TMPDIR) $tmp
    try {
        lassign [ringcheck_run [ring_case ringcase_closed] $copy] status lines
    } finally {
        if {[llength $kept]} { set ::env(TMPDIR) [lindex $kept 0] } else { unset ::env(TMPDIR) }
    }
    set dir [lindex [lsearch -inline $lines "ringcheck: scratch *"] 2]
    list $status [expr {[file dirname $dir] eq [file normalize $tmp]}] [file exists $dir] [glob -nocomplain -directory $tmp *]
} -result {0 1 0 {}}

# every primitive test cell
foreach set [prim::sets::names] {
    test ringcheck-prim-$set "$set passes ringcheck" -body {
        set mag [file join $::scratch mag $set.mag]
        if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
        lassign [ringcheck_run $mag] status lines
        list $status [string match "ringcheck: $set passed (*)" [lindex $lines end]] $lines
    } -match glob -result {0 1 *}
}

# geometry in tclsh, file units
proc ring_rects {layer x0 y0 x1 y1 w} {
    return [list [list $layer $x0 $y0 $x1 [expr {$y0 + $w}]] [list $layer $x0 [expr {$y1 - $w}] $x1 $y1] \
        [list $layer $x0 [expr {$y0 + $w}] [expr {$x0 + $w}] [expr {$y1 - $w}]] \
        [list $layer [expr {$x1 - $w}] [expr {$y0 + $w}] $x1 [expr {$y1 - $w}]]]
}

proc pring_rects {x0 y0 x1 y1 w} { ring_rects psubdiff $x0 $y0 $x1 $y1 $w }
proc nring_rects {x0 y0 x1 y1 w} { ring_rects nsubdiff $x0 $y0 $x1 $y1 $w }

test ringcheck-geometry-crossing {a device reaching out across a closed ring is a miss} -body {
    dict get [ringcheck::check [concat [pring_rects 0 0 100 100 10] {{nmoslvt 40 40 70 124}}]] misses
} -result {{40 40 {nfet nmoslvt}}}

test ringcheck-geometry-closed {a closed ring of four rectangles encloses its device} -body {
    dict get [ringcheck::check [concat [pring_rects 0 0 100 100 10] {{nmoslvt 40 40 70 80}}]] misses
} -result {}

test ringcheck-geometry-gap-one-unit {a gap of one unit in the ring's right side is found} -body {
    set ring [lrange [pring_rects 0 0 100 100 10] 0 2]
    lappend ring {psubdiff 90 10 100 50} {psubdiff 90 51 100 90} {nmoslvt 40 40 70 80}
    dict get [ringcheck::check $ring] misses
} -result {{40 40 {nfet nmoslvt}}}

test ringcheck-geometry-two-halves {a ring drawn as two C shapes touching along edges is closed} -body {
    set rects {
        {psubdiff 0 0 50 10} {psubdiff 0 90 50 100} {psubdiff 0 10 10 90}
        {psubdiff 50 0 100 10} {psubdiff 50 90 100 100} {psubdiff 90 10 100 90}
        {nfetlvt 40 40 60 60}
    }
    dict get [ringcheck::check $rects] misses
} -result {}

test ringcheck-geometry-alias {an alias (nfetlvt) is reported under its saved name, a P+ contact alias counts as tap} -body {
    set rects [lrange [pring_rects 0 0 100 100 10] 1 end]
    lappend rects {ptapc 0 0 100 10} {nfetlvt 40 40 60 60} {pfet 200 0 210 10}
    dict get [ringcheck::check $rects] misses
} -result {{200 0 {pfet pmos}}}

test ringcheck-geometry-one-device {touching channel rectangles of one type are one device} -body {
    set r [ringcheck::check {{nmoslvt 0 0 10 10} {nmoslvt 10 0 20 10} {nmoslvt 30 0 40 10} {nmos 40 0 50 10}}]
    list [dict get $r devices] [llength [dict get $r misses]]
} -result {3 3}

set unsorted {{nmoslvt 300 0 310 10} {nmos 100 50 110 60} {pmos 100 20 110 30} {nmoslvt 200 -40 210 -30}}
set sorted {{100 20 {pfet pmos}} {100 50 {nfet nmos}} {200 -40 {nfet nmoslvt}} {300 0 {nfet nmoslvt}}}
test ringcheck-geometry-order {misses are sorted by x, then y} -body {
    dict get [ringcheck::check $unsorted] misses
} -result $sorted

test ringcheck-geometry-order-reversed {the same misses given in reverse order sort the same} -body {
    dict get [ringcheck::check [lreverse $unsorted]] misses
} -result $sorted

test ringcheck-geometry-nfet-half-in-tub {an nfet only partly over the tub needs its own P+ ring} -body {
    set rects {{dnwell 0 0 100 100} {nwell -10 -10 110 110} {nmoslvt 95 40 105 60}}
    dict get [ringcheck::check $rects] misses
} -result {{95 40 {nfet nmoslvt}}}

test ringcheck-geometry-grid {the grid lies on every edge with one unit of margin} -body {
    set grid [ringcheck::grid {{psubdiff 0 0 10 10} {nmos 5 5 20 20}}]
    list [dict get $grid xs] [dict get $grid ys] [dict get $grid nx] [dict get $grid ny]
} -result {{-1 0 5 10 20 21} {-1 0 5 10 20 21} 5 5}

test ringcheck-geometry-openings-frame {a frame has one opening; a group inside it lies in it, one outside is left out} -body {
    ringcheck::openings [pring_rects 0 0 100 100 10] {{{nmos 40 40 60 60}} {{nmos 200 0 210 10}}}
} -result {areas {1 6400} inside {0 1}}

test ringcheck-geometry-openings-bar {a frame with a bar across it has two openings, each holding its own group} -body {
    ringcheck::openings [concat [pring_rects 0 0 100 100 10] {{psubdiff 45 10 55 90}}] \
        {{{nmos 20 40 30 60}} {{pmos 70 40 80 60}}}
} -result {areas {1 2800 2 2800} inside {0 1 1 2}}

test ringcheck-geometry-openings-strip {a straight strip of five tap rectangles has no opening} -body {
    set strip {{psubdiff 0 0 20 6} {psubdiffcont 20 0 40 6} {psubdiff 40 0 60 6} {psubdiffcont 60 0 80 6} {psubdiff 80 0 100 6}}
    ringcheck::openings $strip {{{nmos 40 10 60 30}}}
} -result {areas {} inside {}}

test ringcheck-geometry-openings-gap {a frame with a gap of one unit has no opening} -body {
    set ring [lrange [pring_rects 0 0 100 100 10] 0 2]
    lappend ring {psubdiff 90 10 100 50} {psubdiff 90 51 100 90}
    ringcheck::openings $ring {{{nmos 40 40 60 60}}}
} -result {areas {} inside {}}

test ringcheck-geometry-openings-on-tap {a group lying wholly on the tap is enclosed but in no opening} -body {
    ringcheck::openings [pring_rects 0 0 100 100 10] {{{nmos 0 40 10 60}}}
} -result {areas {1 6400} inside {0 {}}}

test ringcheck-geometry-covered {a device over two abutting tub rectangles is covered, over one of them it is not} -body {
    list [ringcheck::covered {{nmos 10 10 20 20}} {{dnwell 0 0 15 30} {dnwell 15 0 30 30}}] \
        [ringcheck::covered {{nmos 10 10 20 20}} {{dnwell 0 0 15 30}}] \
        [ringcheck::covered {{nmos 10 10 20 20}} {}]
} -result {1 0 0}

set inner_p [concat [nring_rects 0 0 100 100 10] [pring_rects 20 20 80 80 10] {{nmos 40 40 60 60}}]
set inner_n [concat [pring_rects 0 0 100 100 10] [nring_rects 20 20 80 80 10] {{nmos 40 40 60 60}}]
foreach {order map} {given concat reversed lreverse} {
    test ringcheck-geometry-innermost-pring-$order "an nfet in a P+ ring inside an N+ ring passes (rectangles $order)" -body {
        dict get [ringcheck::check [$map $inner_p]] misses
    } -result {}

    test ringcheck-geometry-innermost-nring-$order "an nfet in an N+ ring inside a P+ ring is a miss (rectangles $order)" -body {
        dict get [ringcheck::check [$map $inner_n]] misses
    } -result {{40 40 {nfet nmos}}}
}

test ringcheck-geometry-nested-prings {an nfet inside two nested P+ rings passes} -body {
    dict get [ringcheck::check [concat [pring_rects 0 0 100 100 10] [pring_rects 20 20 80 80 10] \
        {{nmos 40 40 60 60}}]] misses
} -result {}

# an outer ring round an nfet and a pfet, the pfet in its N+ ring
set block [concat [pring_rects 0 0 300 100 10] [nring_rects 150 20 250 80 10] {{nmos 40 40 60 60} {pmos 190 40 210 60}}]
test ringcheck-geometry-inner-deleted {the nfet's own P+ ring missing: a miss on the nfet only} -body {
    dict get [ringcheck::check $block] misses
} -result {{40 40 {nfet nmos}}}

test ringcheck-geometry-inner-kept {the nfet in its own P+ ring inside the outer one: passes} -body {
    dict get [ringcheck::check [concat $block [pring_rects 20 20 100 80 10]]] misses
} -result {}

test ringcheck-geometry-pfet-inner-deleted {an outer N+ ring round a pfet and an nfet in its P+ ring: a miss on the pfet} -body {
    set rects [concat [nring_rects 0 0 300 100 10] [pring_rects 150 20 250 80 10] {{pmos 40 40 60 60} {nmos 190 40 210 60}}]
    dict get [ringcheck::check $rects] misses
} -result {{40 40 {pfet pmos}}}

set mixed [concat [pring_rects 0 0 200 100 10] {{pmos 40 40 60 60} {nmos 140 40 160 60}}]
test ringcheck-geometry-mixed {a P+ ring round an nfet and an unringed pfet: both are misses} -body {
    dict get [ringcheck::check $mixed] misses
} -result {{40 40 {pfet pmos}} {140 40 {nfet nmos}}}

test ringcheck-geometry-mixed-reversed {the same with the rectangles in reverse order} -body {
    dict get [ringcheck::check [lreverse $mixed]] misses
} -result {{40 40 {pfet pmos}} {140 40 {nfet nmos}}}

set ladder [concat [pring_rects 0 0 300 100 10] [nring_rects 160 20 280 80 10] {{nmos 40 40 60 60} {pmos 210 40 230 60}}]
test ringcheck-geometry-ladder {a P+ ring with a bar across it: the nfet in one opening, the ringed pfet in the other, passes} -body {
    dict get [ringcheck::check [concat $ladder {{psubdiff 140 10 150 90}}]] misses
} -result {}

test ringcheck-geometry-ladder-open {the same without the bar: a miss on the nfet} -body {
    dict get [ringcheck::check $ladder] misses
} -result {{40 40 {nfet nmos}}}

test ringcheck-geometry-body-strip {an nfet over its own body strip, in no ring, is a miss} -body {
    dict get [ringcheck::check {{psubdiff 0 0 100 10} {psubdiffcont 10 2 90 8} {nmos 40 20 60 40}}] misses
} -result {{40 20 {nfet nmos}}}

test ringcheck-geometry-tub-nfet-counts {an nfet in a tub counts as a device of the other kind in a pfet's N+ ring} -body {
    set tub [concat {{dnwell 100 20 180 80}} [nring_rects 100 20 180 80 10] {{nmos 130 40 150 60}}]
    set rects [concat [nring_rects 0 0 200 100 5] $tub {{pmos 40 40 60 60}}]
    list [dict get [ringcheck::check $tub] misses] [dict get [ringcheck::check $rects] misses]
} -result {{} {{40 40 {pfet pmos}}}}

# Overlapping P+ and N+ paint, which Magic cannot save, lets two rings enclose one nfet without nesting.
foreach {right area misses} {160 7200 {} 150 6400 {{70 40 {nfet nmos}}}} {
    test ringcheck-geometry-crossing-rings-$area "crossing rings of 6400 and $area square units: the smaller opening decides, equal ones are a miss" -body {
        set rects [concat [pring_rects 0 0 100 100 10] [nring_rects 50 0 $right 100 10] {{nmos 70 40 80 60}}]
        list [dict get [ringcheck::check $rects] misses] [dict get [ringcheck::check [lreverse $rects]] misses]
    } -result [list $misses $misses]
}

test ringcheck-geometry-empty-rect {a reversed rectangle on a layer the check reads is refused} -body {
    refuses {ringcheck::check {{psubdiff 10 0 0 10}}} "*empty or reversed rectangle on psubdiff*"
} -result 1

test ringcheck-parse-tri {a non-Manhattan shape on a tap layer is refused} -body {
    refuses {ringcheck::parse "magic\ntech sky130A\n<< psubdiff >>\ntri 0 0 10 10 ne\n<< end >>\n"} \
        "*non-Manhattan shape on psubdiff*"
} -result 1

test ringcheck-parse-after-end {text after << end >> is refused} -body {
    refuses {ringcheck::parse "magic\ntech sky130A\n<< end >>\nrect 0 0 1 1\n"} "*follows '<< end >>'*"
} -result 1

test ringcheck-parse-scale {magscale 1 2 gives 5 nm units, no magscale 10 nm} -body {
    list [dict get [ringcheck::parse "magic\ntech sky130A\nmagscale 1 2\n<< end >>\n"] scale_um] \
        [dict get [ringcheck::parse "magic\ntech sky130A\n<< end >>\n"] scale_um]
} -result {0.005 0.01}

test ringcheck-report-empty {paint only on Magic's DRC bookkeeping layer is an empty cell} -body {
    ringcheck::report cell 0.005 {{checkpaint 0 0 10 10}}
} -result {2 {ringcheck: cell is empty}}

# type table against the kit
proc tech_types {} {
    set fh [open [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]; set text [read $fh]; close $fh
    set section ""
    set canonical [dict create]
    set lines [dict create]
    set aliases [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$section eq "" && $line in {types aliases}} { set section $line; continue }
        if {$line eq "end"} { set section ""; continue }
        if {$section eq "types"} {
            set names [split [lindex $line 1] ,]
            foreach name $names { dict set canonical $name [lindex $names 0] }
            dict set lines [lindex $names 0] $names
        } elseif {$section eq "aliases"} {
            dict set aliases [lindex $line 0] [split [lindex $line 1] ,]
        }
    }
    return [list $canonical $lines $aliases]
}

test ringcheck-types-fets {every type of the kit's allnfets and allpfets, under every name, is a device of that kind} -body {
    lassign [tech_types] canonical lines aliases
    set bad {}
    foreach {alias kind} {allnfets nfet allpfets pfet} {
        foreach name [dict get $aliases $alias] {
            set type [dict get $canonical $name]
            foreach other [dict get $lines $type] {
                if {[ringcheck::classify $other] ne [list $kind $type]} { lappend bad "$other: [ringcheck::classify $other]" }
            }
        }
    }
    expr {[llength $bad] ? $bad : 1}
} -result 1

test ringcheck-types-known {every name in ringcheck's table is a kit type of the same saved name} -body {
    lassign [tech_types] canonical lines aliases
    set bad {}
    foreach line [split [string trim $ringcheck::types] \n] {
        set names [lassign $line kind]
        foreach name $names {
            if {![dict exists $canonical $name] || [dict get $canonical $name] ne [lindex $names 0]} { lappend bad $name }
        }
        if {[dict exists $lines [lindex $names 0]] && [lsort [dict get $lines [lindex $names 0]]] ne [lsort $names]} {
            lappend bad "[lindex $names 0] has other names in the kit"
        }
    }
    expr {[llength $bad] ? $bad : 1}
} -result 1
