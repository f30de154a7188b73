if {[catch {
    source [file join [file dirname [file normalize [info script]]] drawing.tcl]

    proc place {cell x y} {
        ::magic::box values ${x}um ${y}um ${x}um ${y}um
        ::magic::getcell $cell
    }

    # primitives drawn by the library, as build.tcl draws them
    foreach {name set} {primcase_switch switch_min primcase_cap caparray_min} {
        lassign [prim::sets::get $set] prim params
        start $name
        prim::${prim}::draw $params
        finish $name
    }

    # two primitives joined by wires on every routing layer
    proc block {name} {
        start $name
        place primcase_switch 0 0
        place primcase_cap 0 6
        rect poly -2 -1 2 -0.8
        rect pc -1.9 -0.99 -1.73 -0.81
        rect li -2 -1 -1.5 3
        rect mcon -1.9 2.5 -1.73 2.67
        rect m1 -2 2.4 3 2.8
        rect via1 2.6 2.45 2.75 2.6
        rect m2 2.5 2.4 2.9 12
        rect via2 2.55 11.5 2.75 11.7
        rect m3 2.4 11.4 10 11.8
        rect via3 9.5 11.45 9.7 11.65
        rect m4 9.4 -2 9.8 11.8
    }

    block primcase_wired
    finish primcase_wired

    # one device layer in the top cell each, at (12, 3) um
    foreach layer {ndiff nwell dnwell capm nfetlvt} {
        block primcase_$layer
        rect $layer 12 3 13 4
        finish primcase_$layer
    }

    # two shapes drawn in both orders
    block primcase_two_ab
    rect ndiff 14 1 15 2
    rect nwell 11 4 13 6
    finish primcase_two_ab

    block primcase_two_ba
    rect nwell 11 4 13 6
    rect ndiff 14 1 15 2
    finish primcase_two_ba

    # Poly across diffusion becomes the transistor type nmos, with diffusion left either side.
    block primcase_gate
    rect ndiff 12 3 13 3.42
    rect poly 12.4 2.8 12.55 3.62
    finish primcase_gate

    # an L of two rectangles is one shape, two squares meeting at a corner are two
    block primcase_shapes
    rect pdiff 12 3 14 3.5
    rect pdiff 12 3.5 12.5 5
    rect psubdiff 16 3 17 4
    rect psubdiff 17 4 18 5
    finish primcase_shapes

    start primcase_flat
    rect m1 0 0 4 0.4
    rect m2 0 1 4 1.4
    finish primcase_flat

    # a subcell holding wires only
    start primcase_pad
    rect m2 0 0 2 2
    finish primcase_pad

    block primcase_padded
    place primcase_pad 12 0
    finish primcase_padded

    # a block built from a block of primitives
    start primcase_nested
    place primcase_wired 0 0
    rect m4 9.4 -4 20 -3.6
    finish primcase_nested

    # subcell file removed
    start primcase_gone
    rect ndiff 0 0 1 1
    finish primcase_gone
    block primcase_orphan
    place primcase_gone 12 0
    finish primcase_orphan
    file delete [file join $out primcase_gone.mag]

    # subcell file cut short
    start primcase_spoilt
    rect ndiff 0 0 1 1
    finish primcase_spoilt
    block primcase_broken
    place primcase_spoilt 12 0
    finish primcase_broken
    set spoilt [file join $out primcase_spoilt.mag]
    set fh [open $spoilt]; set text [read $fh]; close $fh
    set fh [open $spoilt w]; puts -nonewline $fh [string map [list "<< end >>\n" ""] $text]; close $fh
} err]} {
    puts stderr "primcases.tcl: $err\n$::errorInfo"
    exit 1
}
exit 0
