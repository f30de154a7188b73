namespace eval sampler::params {
    # Common mode of the input and the bottom plates, V. It sits one 5 mV step under the highest that the
    # sizing allows, so that S2 rounds to the grid with the held gain still met.
    variable vcm 0.2

    # input switch, in its tub, body at its input
    variable s1 {flavour nfet w 4.0 l 0.15 nf 1 dummies {a 0 b 0}}

    # bottom-plate switch, half-size dummies on both sides
    variable s2 {flavour nfet w 5.44 l 0.15 nf 4 dummies {a 1 b 1}}

    # top-plate reset
    variable s3 {flavour nfet w 0.42 l 0.15 nf 1 dummies {a 0 b 0}}

    # holding capacitors, 60 fF a side
    variable hold {caps 2 units 4 w 2.59 l 2.59}

    # boot capacitors, one a side
    variable boot {caps 2 units 4 w 3.69 l 3.69}
}
