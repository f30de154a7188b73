# Pure-Tcl helpers shared by the primitives' check and netlist procs.
namespace eval prim {
    # 1 if X is a finite number (NaN is refused).
    proc isnum {x} { return [expr {[string is double -strict $x] && $x == $x}] }

    # A size for a netlist: snapped to the grid, four significant digits.
    proc num {x} { return [format %.4g [snap $x]] }

    # PARAMS merged over DEFAULTS; an argument that is no dict, or a key DEFAULTS does not have, is refused
    # with an error that names primitive PRIM.
    proc merge {prim defaults params} {
        if {[catch {dict size $params}]} { error "$prim: parameters are not a dict: '$params'" }
        set p $defaults
        dict for {k v} $params {
            if {![dict exists $p $k]} { error "$prim: unknown key '$k' (known: [dict keys $p])" }
            dict set p $k $v
        }
        return $p
    }
}
