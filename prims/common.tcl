namespace eval prim {
    proc isnum {x} { return [expr {[string is double -strict $x] && $x == $x}] }

    proc num {x} { return [format %.4g [snap $x]] }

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
