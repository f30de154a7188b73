* sampler, the made-up netlist of heldgain_netlist.spice with nothing on voutp
.subckt sampler vinp vinn vcm clk voutp voutn vdd vss
X1 tn__label4xt1 voutn__label28xt0 sky130_fd_pr__cap_mim_m3_1 l=2.59 w=2.59
Cw9 voutn__label28xt0 vss 4e-15
Cw10 tp__label5xt1 tn__label4xt1 1e-15
Cw11 tp__label5xt1 vinp 2.9e-15
Cw12 tn__label4xt1 voutn__label28xt0 1.5f
Cw13 tp__label5xt1 voutn__label28xt0 0.4f
.ends sampler
