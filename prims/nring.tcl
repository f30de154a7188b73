# n+ tap ring, n-well over the opening
prim::guardring::define nring {tap nsubdiff contact nsubdiffcont well nwell flavour pfet latchup LU.3}
