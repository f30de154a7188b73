* sampler, extracted: a capacitor value that is no number
.subckt sampler vinp vinn vcm clk voutp voutn vdd vss
Cw0 vinp vss 1e-15
Cw1 vinn vss 1e-15x
.ends sampler
