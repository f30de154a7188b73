* sampler, the made-up netlist of heldgain_netlist.spice with voutp coupled to the input vinp
.subckt sampler vinp vinn vcm clk voutp voutn vdd vss
X0 tp__label5xt1 voutp__label27xt0 sky130_fd_pr__cap_mim_m3_1 l=2.59 w=2.59
X1 tn__label4xt1 voutn__label28xt0 sky130_fd_pr__cap_mim_m3_1 l=2.59 w=2.59
X2 vcm__label25xt1 early__label0xt1 voutp__label27xt1 vss__label30xt1 sky130_fd_pr__nfet_01v8_lvt ad=0.3277 pd=2.84 as=0.16385 ps=1.42 w=1.13 l=0.15
X3 voutp__label27xt1 earlyb__label1xt1 voutp__label27xt1 vss__label30xt2 sky130_fd_pr__nfet_01v8_lvt ad=0.3277 pd=2.84 as=0 ps=0 w=1.13 l=0.15
R0 voutp__label27xt0 voutp__label27xt1 12.5
Cw0 voutp__label27xt0 voutp__label27xt1 5e-15
Cw1 voutp__label27xt0 vss 3e-15
Cw2 voutp__label27xt1 vss 1.5e-15
Cw3 voutp__label27xt1 vcm__label25xt1 8e-16
Cw4 voutp__label27xt0 earlyb__label1xt1 6e-16
Cw5 early__label0xt1 voutp__label27xt1 2e-16
Cw6 voutp__label27xt1 voutn__label28xt0 7e-16
Cw7 voutp__label27xt0 tn__label4xt1 3e-16
Cw8 tp__label5xt1 voutp__label27xt0 2e-15
Cw9 voutn__label28xt0 vss 4e-15
Cw10 tp__label5xt1 tn__label4xt1 1e-15
Cw11 tp__label5xt1 vinp 2.9e-15
Cw12 tn__label4xt1 voutn__label28xt0 1.5f
Cw13 tp__label5xt1 voutn__label28xt0 0.4f
Cw14 vinp voutp__label27xt1 1e-16
.ends sampler
