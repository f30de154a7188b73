# N+ tap ring in an n-well that also covers its opening; its test cell holds a pfet
prim::guardring::define nring {tap nsubdiff contact nsubdiffcont well nwell flavour pfet latchup LU.3}
