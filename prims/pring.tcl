# P+ tap ring in the substrate; its test cell holds an nfet
prim::guardring::define pring {tap psubdiff contact psubdiffcont well {} flavour nfet latchup LU.2}
