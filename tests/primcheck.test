namespace eval primcheck { variable library 1 }
source [file join $::root checks primcheck.tcl]

proc primcheck_run {mag {script ""}} {
    if {$script eq ""} { set script [file join $::root checks primcheck.tcl] }
    set given [expr {$mag eq "" ? {} : [list MAG=$mag]}]
    set rc [catch {exec env -u MAG {*}$given magic -dnull -noconsole -rcfile [magicrc] $script < /dev/null 2>@1} out opts]
    set status 0
    if {$rc} {
        set code [dict get $opts -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} { error "primcheck did not run: $out" }
        set status [lindex $code 2]
    }
    return [list $status [lsearch -all -inline [split $out \n] "primcheck:*"]]
}

proc prim_case {name} {
    set dir [file join $::scratch primcases]
    if {![file exists [file join $dir primcase_wired.mag]]} {
        set rc [catch {exec env OUT=$dir magic -dnull -noconsole -rcfile [magicrc] \
            [file join $::root tests cases primcases.tcl] < /dev/null 2>@1} out]
        if {$rc} { error "tests/cases/primcases.tcl failed: [string range $out end-600 end]" }
    }
    return [file join $dir $name.mag]
}

proc painted {layer x y cell} {
    return "primcheck: device layer $layer painted in the top cell of $cell at ($x, $y) um"
}

# drawn cases
test primcheck-wired {two primitives joined by poly, li and metal1 to metal4 with their vias pass} -body {
    primcheck_run [prim_case primcase_wired]
} -result {0 {{primcheck: primcase_wired passed (2 subcells)}}}

foreach {layer saved} {ndiff ndiff nwell nwell dnwell dnwell capm mimcap nfetlvt nmoslvt} {
    test primcheck-layer-$layer "one $layer rectangle in the top cell is reported under its saved name $saved" -body {
        primcheck_run [prim_case primcase_$layer]
    } -result [list 1 [list [painted $saved 12.000 3.000 primcase_$layer]]]
}

foreach order {ab ba} {
    test primcheck-two-$order "an ndiff and an nwell shape drawn in order $order: both, sorted by x" -body {
        primcheck_run [prim_case primcase_two_$order]
    } -result [list 1 [list [painted nwell 11.000 4.000 primcase_two_$order] \
        [painted ndiff 14.000 1.000 primcase_two_$order]]]
}

test primcheck-poly-over-diffusion {poly across ndiff is the transistor nmos, with the diffusion either side} -body {
    primcheck_run [prim_case primcase_gate]
} -result [list 1 [list [painted ndiff 12.000 3.000 primcase_gate] [painted nmos 12.400 3.000 primcase_gate] \
    [painted ndiff 12.550 3.000 primcase_gate]]]

test primcheck-shapes {an L of two rectangles is one line, two squares meeting at a corner are two} -body {
    primcheck_run [prim_case primcase_shapes]
} -result [list 1 [list [painted pdiff 12.000 3.000 primcase_shapes] [painted psubdiff 16.000 3.000 primcase_shapes] \
    [painted psubdiff 17.000 4.000 primcase_shapes]]]

test primcheck-no-subcell {a top cell of wires alone is not built from primitives} -body {
    primcheck_run [prim_case primcase_flat]
} -result {1 {{primcheck: primcase_flat has no subcell and is not built from primitives}}}

test primcheck-wire-subcell {a subcell holding no device and no subcell is not a primitive} -body {
    primcheck_run [prim_case primcase_padded]
} -result {1 {{primcheck: subcell primcase_pad of primcase_padded is not a primitive (no device and no subcell)}}}

test primcheck-nested {a block whose one subcell is a block of primitives passes} -body {
    primcheck_run [prim_case primcase_nested]
} -result {0 {{primcheck: primcase_nested passed (1 subcells)}}}

foreach set [prim::sets::names] {
    test primcheck-prim-$set "the primitive test cell $set holds devices in its top and fails" -body {
        set mag [file join $::root build mag $set.mag]
        if {![file exists $mag]} { set mag [magic_build $set [file join $::scratch mag]] }
        lassign [primcheck_run $mag] status lines
        list $status [string match "primcheck: device layer * painted in the top cell of $set at *" [lindex $lines 0]] \
            [lindex $lines end]
    } -result [list 1 1 "primcheck: $set has no subcell and is not built from primitives"]
}

# unreadable layouts
test primcheck-empty {an empty file exits 2} -body {
    primcheck_run [file join $::root tests cases primcase_empty.mag]
} -result [list 2 [list "primcheck: cannot read [file join $::root tests cases primcase_empty.mag]: the file is empty"]]

test primcheck-garbled {a file that is not a Magic layout exits 2} -body {
    primcheck_run [file join $::root tests cases primcase_garbled.mag]
} -result [list 2 [list "primcheck: cannot read [file join $::root tests cases primcase_garbled.mag]:\
 the first line is not 'magic'"]]

test primcheck-missing-file {a layout that does not exist exits 2} -body {
    primcheck_run [file join $::scratch nosuchcell.mag]
} -result [list 2 [list "primcheck: cannot read [file join $::scratch nosuchcell.mag]: no such file"]]

test primcheck-missing-subcell {a layout whose subcell's file is gone exits 2} -body {
    primcheck_run [prim_case primcase_orphan]
} -result [list 2 [list "primcheck: cannot read [prim_case primcase_orphan]:\
 subcell primcase_gone (used in primcase_orphan) is not found"]]

test primcheck-cut-subcell {a layout whose subcell's file is cut short exits 2} -body {
    primcheck_run [prim_case primcase_broken]
} -result [list 2 [list "primcheck: cannot read [prim_case primcase_broken]:\
 subcell primcase_spoilt: no '<< end >>' line, the file is cut short"]]

test primcheck-mag-unset {no MAG in the environment exits 2} -body {
    primcheck_run ""
} -result {2 {{primcheck: cannot read the layout: MAG is not set}}}

test primcheck-crash {an error inside the check (injected into a copy of the script) exits 2, not 0} -body {
    set fh [open [file join $::root checks primcheck.tcl]]; set script [read $fh]; close $fh
    set anchor "if {!\[info exists ::primcheck::library\]}"
    set at [string first $anchor $script]
    if {$at < 0} { error "no main block in checks/primcheck.tcl" }
    set copy [file join $::scratch primcheck_crash.tcl]
    set fh [open $copy w]
    puts -nonewline $fh [string range $script 0 $at-1]
    puts $fh "proc ::primcheck::judge {args} { error {injected fault} }"
    puts -nonewline $fh [string range $script $at end]
    close $fh
    primcheck_run [prim_case primcase_wired] $copy
} -result {2 {{primcheck: failed: injected fault}}}

# parser and sorting in tclsh, file units
proc layout {args} {
    return "magic\ntech sky130A\nmagscale 1 2\n[join $args \n]\n<< end >>\n"
}

test primcheck-parse-alias {a section under an alias is read as the saved type} -body {
    dict get [primcheck::parse [layout "<< nfetlvt >>" "rect 0 0 30 84" "<< ptap >>" "rect 0 100 30 130"]] paint
} -result {{device nmoslvt 0 0 30 84} {device psubdiff 0 100 30 130}}

test primcheck-parse-tri {a triangle of diffusion stands as its bounding box} -body {
    dict get [primcheck::parse [layout "<< mvndiff >>" "tri 0 0 40 20 ne"]] paint
} -result {{device mvndiff 0 0 40 20}}

test primcheck-parse-tri-garbled {a triangle without its direction is refused} -body {
    refuses {primcheck::parse [layout "<< ndiff >>" "tri 0 0 40 20 9"]} "line 5 is not understood: 'tri 0 0 40 20 9'"
} -result 1

test primcheck-parse-unknown {a layer the kit does not have is refused} -body {
    refuses {primcheck::parse [layout "<< nokit >>" "rect 0 0 1 1"]} "line 4: layer nokit is not a type of the sky130A kit"
} -result 1

test primcheck-parse-nokit {a layout of another tech is refused} -body {
    refuses {primcheck::parse "magic\ntech nokit\n<< end >>\n"} "the layout names tech nokit, not sky130A"
} -result 1

test primcheck-parse-rect {a rectangle with three numbers is refused} -body {
    refuses {primcheck::parse [layout "<< ndiff >>" "rect 0 0 1"]} "line 5 is not understood: 'rect 0 0 1'"
} -result 1

test primcheck-parse-reversed {a reversed rectangle is refused} -body {
    refuses {primcheck::parse [layout "<< metal1 >>" "rect 10 0 0 10"]} "line 5 is an empty or reversed shape"
} -result 1

test primcheck-parse-after-end {text after << end >> is refused} -body {
    refuses {primcheck::parse "magic\ntech sky130A\n<< end >>\nrect 0 0 1 1\n"} "line 4 follows '<< end >>'"
} -result 1

test primcheck-parse-scale {magscale 1 2 gives 5 nm units, no magscale 10 nm} -body {
    list [dict get [primcheck::parse [layout]] scale_um] [dict get [primcheck::parse "magic\ntech sky130A\n<< end >>\n"] scale_um]
} -result {0.005 0.01}

set unsorted {{device ndiff 300 0 310 10} {device nwell 100 50 110 60} {device ndiff 100 50 120 70}
    {device pdiff 100 20 110 30} {device dnwell 200 -40 210 -30}}
test primcheck-order {shapes are sorted by x, then y, then layer} -body {
    lsort -command primcheck::by_place [primcheck::shapes $unsorted]
} -result {{pdiff 100 20} {ndiff 100 50} {nwell 100 50} {dnwell 200 -40} {ndiff 300 0}}

test primcheck-order-reversed {the same shapes given in reverse order sort the same} -body {
    lsort -command primcheck::by_place [primcheck::shapes [lreverse $unsorted]]
} -result {{pdiff 100 20} {ndiff 100 50} {nwell 100 50} {dnwell 200 -40} {ndiff 300 0}}

test primcheck-shapes-chain {rectangles joined through a third are one shape at the least corner} -body {
    primcheck::shapes {{device ndiff 20 0 30 10} {device ndiff 0 20 10 30} {device ndiff 0 0 30 20}}
} -result {{ndiff 0 0}}

test primcheck-shapes-layers {touching rectangles of two layers are two shapes} -body {
    primcheck::shapes {{device ndiff 0 0 10 10} {device ndiffc 10 0 20 10}}
} -result {{ndiff 0 0} {ndiffc 10 0}}

# type table against the kit
proc kit_types {} {
    set fh [open [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]]; set text [read $fh]; close $fh
    set section ""
    set types [dict create]
    set aliases [dict create]
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$section eq "" && $line in {types aliases}} { set section $line; continue }
        if {$line eq "end"} { set section ""; continue }
        if {$section eq "types"} {
            set names [split [lindex $line 1] ,]
            dict set types [lindex $names 0] $names
        } elseif {$section eq "aliases"} {
            dict set aliases [lindex $line 0] [split [lindex $line 1] ,]
        }
    }
    return [list $types $aliases]
}

proc kit_expand {aliases name} {
    set name [string trimleft $name *]
    if {![dict exists $aliases $name]} { return [list $name] }
    set out {}
    foreach part [dict get $aliases $name] { lappend out {*}[kit_expand $aliases $part] }
    return $out
}

test primcheck-types-complete {every type of the kit is in the table once, under its saved name and all its names} -body {
    lassign [kit_types] types aliases
    set bad {}
    set table [lmap line $primcheck::table { lrange $line 1 end }]
    foreach line $table {
        if {![dict exists $types [lindex $line 0]]} { lappend bad "[lindex $line 0] is no saved kit type"; continue }
        if {[lsort [dict get $types [lindex $line 0]]] ne [lsort $line]} { lappend bad "[lindex $line 0] names differ" }
    }
    set saved [lmap line $table { lindex $line 0 }]
    dict for {type names} $types {
        if {[llength [lsearch -all -exact $saved $type]] != 1} { lappend bad "$type is in the table [llength [lsearch -all -exact $saved $type]] times" }
    }
    expr {[llength $bad] ? $bad : 1}
} -result 1

test primcheck-types-devices {the kit's diffusions, contacts, fets, MIM layers and wells are device layers under every name} -body {
    lassign [kit_types] types aliases
    set bad {}
    set names [concat [kit_expand $aliases alldiff] [kit_expand $aliases alldiffcont] [kit_expand $aliases allfets] \
        mimcap mimcapcontact dnwell nwell]
    foreach name $names {
        foreach other [dict get $types [lindex [primcheck::layer $name] 1]] {
            if {[lindex [primcheck::layer $other] 0] ne "device"} { lappend bad $other }
        }
    }
    expr {[llength $bad] ? $bad : 1}
} -result 1

test primcheck-types-wires {poly, li, metal1 to metal5 and their contacts and vias are wires} -body {
    lmap name {poly pc li mcon m1 via1 m2 via2 m3 via3 m4 via4 m5} { lindex [primcheck::layer $name] 0 }
} -result {wire wire wire wire wire wire wire wire wire wire wire wire wire}
