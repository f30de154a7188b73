* sampler, extracted: no subcircuit line
Cw0 vinp vss 1e-15
Cw1 vinn vss 1e-15
