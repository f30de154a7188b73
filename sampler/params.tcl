namespace eval sampler::params {
    # common mode of the input and the bottom plates, V
    variable vcm 0.2

    # input switch, in its tub, body at its input
    variable s1 {flavour nfet w 8.0 l 0.15 nf 1 dummies {a 0 b 0}}

    # opening of S1's tub, um
    variable tub {inner_width 1.27 inner_height 10.04}

    # bottom-plate switch, half-size dummies on both sides
    variable s2 {flavour nfet w 4.52 l 0.15 nf 4 dummies {a 1 b 1}}

    # top-plate reset
    variable s3 {flavour nfet w 1.0 l 0.15 nf 1 dummies {a 0 b 0}}

    # holding capacitors, 60 fF a side
    variable hold {caps 2 units 4 w 2.59 l 2.59}

    # boot capacitor, one in each bootstrapped switch
    variable boot {caps 1 units 4 w 7.0 l 7.0}

    # bootstrap loop, its precharge and discharge scaled with the boot capacitor so that C_B settles within 1 mV
    # over the last 14 ns of hold at ss -40 C, and its pull-down with S1's gate
    variable precharge {flavour pfet w 14.0 l 0.5 nf 2 dummies {a 0 b 0}}
    variable pass {flavour pfet w 2.0 l 0.35 nf 1 dummies {a 0 b 0}}
    variable pulldown {flavour nfet w 1.0 l 0.15 nf 1 dummies {a 0 b 0}}
    variable discharge {flavour nfet w 4.5 l 0.15 nf 1 dummies {a 0 b 0}}
    variable follow {flavour nfet w 1.0 l 0.15 nf 1 dummies {a 0 b 0}}

    # clock phase gates, wide enough that with 7 to 17 fF of drawn wiring on each phase net the reset phase
    # still reaches S3 with time to settle the top plates before the outputs are read
    variable inv_n {flavour nfet w 1.5 l 0.15 nf 1 dummies {a 0 b 0}}
    variable inv_p {flavour pfet w 4.5 l 0.35 nf 1 dummies {a 0 b 0}}
    variable nor_n {flavour nfet w 1.5 l 0.15 nf 1 dummies {a 0 b 0}}
    variable nor_p {flavour pfet w 9.0 l 0.35 nf 1 dummies {a 0 b 0}}
    variable drive_n {flavour nfet w 3.0 l 0.15 nf 1 dummies {a 0 b 0}}
    variable drive_p {flavour pfet w 9.0 l 0.35 nf 1 dummies {a 0 b 0}}

    # subcircuit name, primitive and parameters of every primitive instance in the schematics
    proc cells {} {
        variable s1; variable tub
        set out [dict create sampler_s1 [list dnwtub [dict merge $tub [dict create device [dict filter $s1 key w l]]]]]
        foreach name {s2 s3 precharge pass pulldown discharge follow inv_n inv_p nor_n nor_p drive_n drive_p} {
            variable $name
            dict set out sampler_$name [list switch [set $name]]
        }
        foreach name {hold boot} {
            variable $name
            dict set out sampler_$name [list caparray [set $name]]
        }
        return $out
    }
}
