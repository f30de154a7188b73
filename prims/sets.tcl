# Parameter sets of the primitives' test cells: NAME_min (smallest legal), NAME_mid (the size the sampler
# uses, or plans to), NAME_max (large, many fingers or units). Each set is a test cell of signoff/sampler.toml,
# built by `make views` into build/mag/SET.mag and build/spice/SET.spice.
namespace eval prim::sets {
    variable set
    # switch: nfet at the least width that takes a half-size dummy on each side (2 x 0.42 um)
    set set(switch_min) {switch {flavour nfet w 0.84 l 0.15 nf 1 dummies {a 1 b 1}}}
    # switch: about the sampler's bottom-plate switch S2, several um of nfet_01v8_lvt at L 0.15 um
    set set(switch_mid) {switch {flavour nfet w 6.0 l 0.15 nf 4 dummies {a 1 b 1}}}
    # switch: a wide pfet_01v8_lvt at its least length, many fingers, one dummy (side a) only
    set set(switch_max) {switch {flavour pfet w 16.0 l 0.35 nf 8 dummies {a 1 b 0}}}
    # caparray: the smallest legal array, 2 capacitors of 2 units each, 2.0 x 2.0 um units (18.5 fF each by the model)
    set set(caparray_min) {caparray {caps 2 units 2 w 2.0 l 2.0}}
    # caparray: the sampler's two holding capacitors, 60 fF each: 4 units of 2.59 x 2.59 um apiece
    set set(caparray_mid) {caparray {caps 2 units 4 w 2.59 l 2.59}}
    # caparray: a large array, 4 capacitors of 4 units each, 4.0 x 4.0 um units (138 fF each by the model)
    set set(caparray_max) {caparray {caps 4 units 4 w 4.0 l 4.0}}

    # The primitive and parameter dict of set NAME.
    proc get {name} {
        variable set
        if {![info exists set($name)]} { error "no parameter set named '$name' in prims/sets.tcl" }
        return $set($name)
    }
    proc names {} {
        variable set
        return [lsort [array names set]]
    }
}
