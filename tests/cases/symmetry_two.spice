* sampler, extracted: two subcircuits
.subckt half a vss
Cw0 a vss 1e-15
.ends half
.subckt sampler vinp vinn vcm clk voutp voutn vdd vss
x0 vinp vss half
x1 vinn vss half
.ends sampler
