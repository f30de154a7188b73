namespace eval prim::sets {
    variable set
    # least width with a dummy each side
    set set(switch_min) {switch {flavour nfet w 0.84 l 0.15 nf 1 dummies {a 1 b 1}}}
    # about the size of S2
    set set(switch_mid) {switch {flavour nfet w 6.0 l 0.15 nf 4 dummies {a 1 b 1}}}
    # wide pfet, one dummy
    set set(switch_max) {switch {flavour pfet w 16.0 l 0.35 nf 8 dummies {a 1 b 0}}}
    # least legal array
    set set(caparray_min) {caparray {caps 2 units 2 w 2.0 l 2.0}}
    # holding capacitors, 60 fF a side
    set set(caparray_mid) {caparray {caps 2 units 4 w 2.59 l 2.59}}
    # large array
    set set(caparray_max) {caparray {caps 4 units 4 w 4.0 l 4.0}}
    # least legal pair, one finger group per device each side of the centre
    set set(pair_min) {pair {flavour nfet w 1.68 l 0.15 nf 4}}
    # comparator preamp pair
    set set(pair_mid) {pair {flavour pfet w 4.0 l 0.35 nf 4}}
    # wide pair, sixteen fingers a device
    set set(pair_max) {pair {flavour nfet w 24.0 l 0.3 nf 16}}
    # least legal mirror
    set set(mirror_min) {mirror {flavour nfet w 0.84 l 0.15 nf 2 ratio 2}}
    # comparator tail, twice the reference
    set set(mirror_mid) {mirror {flavour pfet w 4.0 l 1.0 nf 4 ratio 2}}
    # large mirror, ratio 4
    set set(mirror_max) {mirror {flavour nfet w 8.0 l 1.0 nf 8 ratio 4}}
    # least tub around a least nfet
    set set(dnwtub_min) {dnwtub {inner_width 1.27 inner_height 2.46 device {w 0.42 l 0.15}}}
    # tub planned for the input switch s1
    set set(dnwtub_mid) {dnwtub {inner_width 1.27 inner_height 10.04 device {w 8.0 l 0.15}}}
    # widest square opening within latch-up reach of the tap
    set set(dnwtub_max) {dnwtub {inner_width 30.21 inner_height 30.21 device {w 2.0 l 0.5}}}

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
