namespace eval prim::sets {
    variable set
    # A third element names the ring that build.tcl draws round the test cell.
    # least width with a dummy each side
    set set(switch_min) {switch {flavour nfet w 0.84 l 0.15 nf 1 dummies {a 1 b 1}} pring}
    # S2 as sized
    set set(switch_mid) {switch {flavour nfet w 4.52 l 0.15 nf 4 dummies {a 1 b 1}} pring}
    # wide pfet, one dummy
    set set(switch_max) {switch {flavour pfet w 16.0 l 0.35 nf 8 dummies {a 1 b 0}} nring}
    # least legal array
    set set(caparray_min) {caparray {caps 1 units 2 w 2.0 l 2.0}}
    # holding capacitors, 60 fF a side
    set set(caparray_mid) {caparray {caps 2 units 4 w 2.59 l 2.59}}
    # large array
    set set(caparray_max) {caparray {caps 4 units 4 w 4.0 l 4.0}}
    # least legal pair, one finger group per device each side of the centre
    set set(pair_min) {pair {flavour nfet w 1.68 l 0.15 nf 4} pring}
    # comparator preamp pair
    set set(pair_mid) {pair {flavour pfet w 4.0 l 0.35 nf 4} nring}
    # wide pair, sixteen fingers a device
    set set(pair_max) {pair {flavour nfet w 24.0 l 0.3 nf 16} pring}
    # least legal mirror
    set set(mirror_min) {mirror {flavour nfet w 0.84 l 0.15 nf 2 ratio 2} pring}
    # comparator tail, twice the reference
    set set(mirror_mid) {mirror {flavour pfet w 4.0 l 1.0 nf 4 ratio 2} nring}
    # large mirror, ratio 4
    set set(mirror_max) {mirror {flavour nfet w 8.0 l 1.0 nf 8 ratio 4} pring}
    # least tub around a least nfet
    set set(dnwtub_min) {dnwtub {inner_width 1.27 inner_height 2.46 device {w 0.42 l 0.15}}}
    # S1 as sized, in its tub
    set set(dnwtub_mid) {dnwtub {inner_width 1.27 inner_height 10.04 device {w 8.0 l 0.15}}}
    # widest square opening within latch-up reach of the tap
    set set(dnwtub_max) {dnwtub {inner_width 30.21 inner_height 30.21 device {w 2.0 l 0.5}}}
    # least band and opening round a least nfet
    set set(pring_min) {pring {inner_width 1.325 inner_height 2.74 ring_width 0.25 device {w 0.42 l 0.15}}}
    # about the ring round the clock-phase nfets
    set set(pring_mid) {pring {inner_width 20.0 inner_height 12.0 ring_width 0.5 device {w 1.0 l 0.15}}}
    # large opening, wide band
    set set(pring_max) {pring {inner_width 28.0 inner_height 40.0 ring_width 3.5 device {w 5.0 l 0.5}}}
    # least band and opening round a least pfet
    set set(nring_min) {nring {inner_width 1.525 inner_height 2.74 ring_width 0.25 device {w 0.42 l 0.35}}}
    # about the ring round the bootstrap pfets
    set set(nring_mid) {nring {inner_width 16.0 inner_height 10.0 ring_width 0.5 device {w 2.0 l 0.35}}}
    # large opening, wide band
    set set(nring_max) {nring {inner_width 28.0 inner_height 36.0 ring_width 3.5 device {w 5.0 l 1.0}}}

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
