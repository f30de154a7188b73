namespace eval prim {
    proc fmt {x} { return [format %.3fum [snap $x]] }

    proc rect {layer x0 y0 x1 y1} {
        if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
        if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
        ::magic::box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
        ::magic::paint $layer
    }

    proc pin {name index layer x0 y0 x1 y1} {
        if {$x1 < $x0} { lassign [list $x1 $x0] x0 x1 }
        if {$y1 < $y0} { lassign [list $y1 $y0] y0 y1 }
        ::magic::box values [fmt $x0] [fmt $y0] [fmt $x1] [fmt $y1]
        ::magic::label $name c $layer
        ::magic::port make $index
    }
}
