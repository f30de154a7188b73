* a flat netlist in the form of signoff extract, with pieces under rc
.subckt sampler vinp vinn vcm clk voutp voutn vdd vss
X0 tp__a_1_2t0 xbootp_g__label1xt0 vinp vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X1 voutp early vcm vss sky130_fd_pr__nfet_01v8_lvt ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
Rw0 xphases_track xphases_track__label3xt4 0.3248
Cw0 xphases_track__label3xt4 vss 1.5e-15
.ends
