probe list case: three probes into the sampler, one of them twice
xdut vinp vinn vcm clk voutp voutn vdd 0 sampler
.control
tran 50p 10n
let a = v(xdut.tp) + v( xdut.xbootp.g )
let b = v(xdut.xphases.track) - V(XDUT.TP)
let c = v(voutp)
.endc
.end
