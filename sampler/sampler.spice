* differential bottom-plate sample-and-hold with bootstrapped input switches
.subckt sampler vinp vinn vcm clk voutp voutn vdd vss
* input switches
xbootp vinp tp hold vdd vss bootswitch
xbootn vinn tn hold vdd vss bootswitch

* holding capacitors
xhold tp voutp tn voutn vss sampler_hold

* bottom-plate switches on the early phase, dummies on its complement
xs2p vcm voutp early earlyb vss sampler_s2
xs2n vcm voutn early earlyb vss sampler_s2

* top-plate reset to vcm, which sets the held common mode
xs3p tp vcm reset vss vss sampler_s3
xs3n tn vcm reset vss vss sampler_s3

* clock phases
xphases clk early earlyb hold reset vdd vss phases
.ends sampler
