* sampler, extracted: a capacitor without its value
.subckt sampler vinp vinn vcm clk voutp voutn vdd vss
Cw0 vinp vss 1e-15
Cw1 vinn vss
.ends sampler
