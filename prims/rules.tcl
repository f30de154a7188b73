# sky130 layout numbers the primitive generators use, in um, each under the name of its rule in the kit's
# periphery design rules (the SkyWater SKY130 PDK documentation, "Periphery rules"), as Magic's sky130A
# technology file also quotes them. Where the rule gives a range the tighter end a generator must keep is
# written; where Magic's full DRC is stricter than the periphery rule, Magic's figure is used and says so.
namespace eval prim {
    variable rule
    array set rule {
        grid        0.005
        difftap.1   0.15
        difftap.2   0.42
        difftap.3   0.27
        difftap.8   0.18
        difftap.9   0.34
        difftap.10  0.18
        nwell.1     0.84
        nwell.2a    1.27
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
        licon.11    0.055
        licon.14    0.19
        li.1        0.17
        li.3        0.17
        li.5        0.08
        ct.1        0.17
        ct.2        0.19
        met1.1      0.14
        met1.2      0.14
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
    # Magic paints a via as the cut plus its least enclosure on both metals (its sky130A technology file:
    # via.1a + 2 via.4a, via2.1a + 2 via2.4, via3.1 + 2 via3.4; mimcc as via3); the cut is made on GDS output.
    # A contact to li (licon, mcon) is painted at the cut's own size.
    variable drawn
    array set drawn { via1 0.26 via2 0.28 via3 0.32 mimcc 0.32 via4 1.18 }
    # Side of via type T as Magic paints it.
    proc v {t} {
        variable drawn
        if {![info exists drawn($t)]} { error "prim::v: no drawn size for via type '$t'" }
        return $drawn($t)
    }
    # Model bins of the kit (libs.tech/combined models_fet.spice): the least channel length with a model, and
    # the least finger width (difftap.2 above). pfet_01v8_lvt starts at 0.35 um (poly.1b).
    variable lmin
    array set lmin { nfet 0.15 pfet 0.35 }
    # The least MIM unit side the project draws: Magic loses the top-plate contact of plates under about
    # 1.2 um on GDS read-in (architecture section 4), so units are kept at 2 um or more.
    variable mim_unit_min 2.0

    # Value of rule NAME, in um; an unknown name is an error, never a zero.
    proc r {name} {
        variable rule
        if {![info exists rule($name)]} { error "prim::r: no rule named '$name' in prims/rules.tcl" }
        return $rule($name)
    }
    # X rounded up to the manufacturing grid.
    proc snapup {x} {
        set g [r grid]
        return [expr {ceil($x / $g - 1e-9) * $g}]
    }
    # X rounded to the nearest grid point.
    proc snap {x} {
        set g [r grid]
        return [expr {round($x / $g) * $g}]
    }
    # 1 if X lies on the manufacturing grid.
    proc ongrid {x} {
        set g [r grid]
        return [expr {abs($x / $g - round($x / $g)) < 1e-6}]
    }
}
