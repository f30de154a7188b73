sampler kT/C noise, trnoise in series with each input, 20 mV differential square wave at fs/2, 256 held samples
.param period=40n edge=50p offset=225p vcm=0.2 square=10m square_edge=1n square_delay={offset+period/2+10n}
+ noise_density=8.0883e-18 noise_shape=1.7190 noise_step=50p noise_rms={sqrt(noise_shape*noise_density/(2*noise_step))}

* noise_density, V^2/Hz one-sided, is the switches' thermal noise in track referred to each input, from a .noise
* run of the static track case at tt 16.85 C (tests/noise.test recomputes it and noise_shape). trnoise
* interpolates linearly between its samples, so its density falls as sinc^4(f noise_step): at a 50 ps step it
* carries 0.58 of the noise that the track bandwidth passes, and noise_shape raises its power to the .noise
* integral.

xdut vinp vinn vcm clk voutp voutn vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* The square wave changes sign from one sample to the next, so that noise.tcl can fit the held gain and take the
* wave out. Its edges come 10 ns after each read, so that the read sees the level sampled and the next track
* phase starts on a settled input. At 10 mV on each input the gain's own error, vn / (20 mV sqrt(256)), is about
* 0.1 % of the gain, and the input stays small against the full scale of 0.6 Vppd.
vsourcep sourcep 0 pulse({vcm-square} {vcm+square} {square_delay} {square_edge} {square_edge} {period-square_edge} {2*period})
vsourcen sourcen 0 pulse({vcm+square} {vcm-square} {square_delay} {square_edge} {square_edge} {period-square_edge} {2*period})
vnoisep vinp sourcep dc 0 trnoise({noise_rms} {noise_step} 0 0)
vnoisen vinn sourcen dc 0 trnoise({noise_rms} {noise_step} 0 0)

* The clock's edges and the square wave's sit between trnoise's breakpoints: an edge on one of them stops the run
* with "timestep too small". The offset also puts each read, 5 ns after the middle of a falling edge, on the 250 ps
* grid written.
vclk clk 0 pulse(0 {vdd} {offset} {edge} {edge} {period/2-edge} {period})

.control
set num_threads = 1
tran 250p 10385.5n 0 50p
set noise_plot = $curplot
linearize clk voutp voutn sourcep sourcen
set wr_singlescale
set wr_vecnames
wrdata noise.txt clk voutp voutn sourcep sourcen
setplot $noise_plot
source $ROOT/benches/stress.inc
.endc
.end
