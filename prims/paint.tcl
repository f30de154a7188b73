# Painting helpers shared by the primitives' draw procs: Magic commands only, coordinates in um, snapped to the
# manufacturing grid before they reach Magic's internal units.
namespace eval prim {
    proc fmt {x} { return [format %.3fum [snap $x]] }

    # Paint LAYER over the rectangle (X0,Y0)-(X1,Y1); corners may come in any order.
    proc rect {layer x0 y0 x1 y1} {
        if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
        if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
        ::magic::box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
        ::magic::paint $layer
    }

    # Label NAME on LAYER over the rectangle and make it port number INDEX (1-based, the subcircuit's order).
    proc pin {name index layer x0 y0 x1 y1} {
        if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
        if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
        ::magic::box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
        ::magic::label $name c $layer
        ::magic::port make $index
    }
}
