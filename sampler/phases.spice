* clock-phase generator: track, hold, early and reset phases from the sampling clock
.subckt phases clk early earlyb hold reset vdd vss
* clock input
xclkp vdd clkb clk vss vdd sampler_inv_p
xclkn clkb vss clk vss vss sampler_inv_n

* track phase, high while clk is high and the reset phase has ended
xtrackpa vdd tracka clkb vss vdd sampler_nor_p
xtrackpb tracka track resetd vss vdd sampler_nor_p
xtrackna track vss clkb vss vss sampler_nor_n
xtracknb track vss resetd vss vss sampler_nor_n

* delay line of the track phase
xtrack1p vdd track1 track vss vdd sampler_inv_p
xtrack1n track1 vss track vss vss sampler_inv_n
xtrack2p vdd track2 track1 vss vdd sampler_inv_p
xtrack2n track2 vss track1 vss vss sampler_inv_n
xholdp vdd hold track2 vss vdd sampler_drive_p
xholdn hold vss track2 vss vss sampler_drive_n
xtrack3p vdd track3 hold vss vdd sampler_inv_p
xtrack3n track3 vss hold vss vss sampler_inv_n
xtrack4p vdd track4 track3 vss vdd sampler_inv_p
xtrack4n track4 vss track3 vss vss sampler_inv_n
xtrack5p vdd track5 track4 vss vdd sampler_inv_p
xtrack5n track5 vss track4 vss vss sampler_inv_n

* early phase for S2 and its complement for S2's dummies
xearlyp vdd early track1 vss vdd sampler_drive_p
xearlyn early vss track1 vss vss sampler_drive_n
xearlybp vdd earlyb early vss vdd sampler_drive_p
xearlybn earlyb vss early vss vss sampler_drive_n

* reset phase, high while clk is low and the delayed track phase has ended, which is after S1's gate has
* fallen because the bootstrap's pull-down is slower than the inverters
xresetpa vdd reseta clk vss vdd sampler_nor_p
xresetpb reseta reset track5 vss vdd sampler_nor_p
xresetna reset vss clk vss vss sampler_nor_n
xresetnb reset vss track5 vss vss sampler_nor_n

* delayed reset phase, back into the track gate
xreset1p vdd reset1 reset vss vdd sampler_inv_p
xreset1n reset1 vss reset vss vss sampler_inv_n
xresetdp vdd resetd reset1 vss vdd sampler_inv_p
xresetdn resetd vss reset1 vss vss sampler_inv_n
.ends phases
