* sampler, extracted: the n side gate under another name
.subckt sampler vinp vinn vcm clk voutp voutn vdd vss
X0 tp xbootp_g__label3xt0 vinp__label0xt1 vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
X1 tn xbootn_gate vinn vss sky130_fd_pr__nfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=0.15
Rw0 vinp vinp__label0xt1 12.5
Rw1 vinn vinn__label1xt1 12.5
Rw2 voutn voutn__label2xt0 3.2
Rfloat0 net_36_79_n0_45_m2 0 1e15
Cw0 vinp vss 1e-15
Cw1 vinp__label0xt1 0 2e-15
Cw2 vinp vinp__label0xt1 5e-15
Cw3 vinn__label1xt1 vss 1e-15
Cw4 0 vinn 2e-15
Cw5 vinn__label1xt1 vinn 5e-15
Cw6 tp vss 10e-15
Cw7 vss tn 10e-15
Cw8 voutp vss 1.2e-15
Cw9 voutn__label2xt0 vss 1.2e-15
Cw10 voutp voutn__label2xt0 0.1e-15
Cw11 xbootp_g__label3xt0 vdd 3.1e-15
Cw12 xbootn_gate vdd 3.1e-15
Cw13 xbootp_ct vss 17.8e-15
Cw14 xbootn_ct__label4xn2 vss 17.8e-15
Cw15 early voutp 40e-18
Cw16 early voutn 40e-18
Cw17 earlyb voutp 25e-18
Cw18 voutn__label2xt0 earlyb 25e-18
Cw19 hold voutp 10e-18
Cw20 hold voutn 10e-18
Cw21 reset voutp 5e-18
Cw22 reset__label5xt1 voutn 5e-18
Cw23 clk vss 2e-15
Cw24 net_36_79_n0_45_m2 vss 1.5e-17
.ends sampler
