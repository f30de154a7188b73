# p+ tap ring
prim::guardring::define pring {tap psubdiff contact psubdiffcont well {} flavour nfet latchup LU.2}
