namespace eval prim {
    # periphery rules, um
    variable rule
    array set rule {
        grid        0.005
        difftap.1   0.15
        difftap.2   0.42
        difftap.3   0.27
        difftap.8   0.18
        difftap.9   0.34
        difftap.10  0.18
        difftap.11  0.13
        nwell.1     0.84
        nwell.2a    1.27
        nwell.5     0.40
        nwell.6     1.03
        poly.1a     0.15
        poly.1b     0.35
        poly.2      0.21
        poly.4      0.075
        poly.7      0.25
        poly.8      0.13
        licon.1     0.17
        licon.2     0.17
        licon.5a    0.04
        licon.5c    0.06
        licon.8     0.05
        licon.8a    0.08
        licon.9     0.11
        licon.11    0.055
        licon.14    0.19
        psdm.5a     0.125
        li.1        0.17
        li.3        0.17
        li.5        0.08
        ct.1        0.17
        ct.2        0.19
        met1.1      0.14
        met1.2      0.14
        met1.3b     0.28
        met1.4      0.03
        met1.5      0.06
        met1.6      0.083
        via.1a      0.15
        via.2       0.17
        via.4a      0.055
        via.5a      0.085
        met2.1      0.14
        met2.2      0.14
        met2.4      0.055
        met2.5      0.085
        met2.6      0.0676
        via2.1a     0.20
        via2.2      0.20
        via2.4      0.04
        via2.5      0.085
        met3.1      0.30
        met3.2      0.30
        met3.3d     0.40
        met3.4      0.065
        met3.6      0.24
        via3.1      0.20
        via3.2      0.20
        via3.4      0.06
        via3.5      0.09
        met4.1      0.30
        met4.2      0.30
        met4.3      0.065
        met4.4a     0.24
        met4.5b     0.40
        via4.1      0.80
        via4.2      0.80
        via4.4      0.19
        met5.1      1.60
        met5.2      1.60
        met5.3      0.31
        capm.1      1.00
        capm.2a     0.84
        capm.3      0.14
        capm.4      0.14
        capm.5      0.14
        capm.8      0.10
        capm.11     1.34
        licon.7     0.12
        LU.2        15.0
        LU.3        15.0
    }

    # Magic paints via1, via2, via3 and mimcc as the cut plus its least enclosure, and makes the cut on GDS
    # output. Contacts to li are painted at the cut's own size.
    variable drawn
    array set drawn { via1 0.26 via2 0.28 via3 0.32 mimcc 0.32 via4 1.18 }

    proc v {t} {
        variable drawn
        if {![info exists drawn($t)]} { error "prim::v: no drawn size for via type '$t'" }
        return $drawn($t)
    }

    # Magic's full rules reach 14.915 um from the P+ tap contacts of a deep n-well (its LU.2.1), a little short
    # of the 15 um the kit states, so a tub keeps every point of its n diffusion within that of a contact.
    variable lu_reach 14.915

    # least modelled length, um
    variable lmin
    array set lmin { nfet 0.15 pfet 0.35 }

    # Magic loses the top-plate contact of MIM plates under about 1.2 um on GDS read-in, so units are kept
    # at 2 um or more.
    variable mim_unit_min 2.0

    proc r {name} {
        variable rule
        if {![info exists rule($name)]} { error "prim::r: no rule named '$name' in prims/rules.tcl" }
        return $rule($name)
    }

    proc snapup {x} {
        set g [r grid]
        return [expr {ceil($x / $g - 1e-9) * $g}]
    }

    proc snap {x} {
        set g [r grid]
        return [expr {round($x / $g) * $g}]
    }

    proc ongrid {x} {
        set g [r grid]
        return [expr {abs($x / $g - round($x / $g)) < 1e-6}]
    }
}
