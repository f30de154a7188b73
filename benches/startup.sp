sampler start-up, vdd ramped from 0 in 100 ns with clk running, boot capacitor read before each rising clk edge
.param period=40n edge=50p ramp=100n vcm=0.2

xdut vinp vinn vcm clk voutp voutn vdd 0 sampler
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcm vcm 0 {vcm}
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}

* clk swings to the full vdd from the start, above the ramping supply; it drives only gates. The run starts
* from every node at 0 V (uic), the supply being off, rather than from an operating point with no supply.
* Each reading is taken 1 ns before a rising clk edge, at the end of a precharge.
.control
set num_threads = 1
tran 50p 400n uic
set tran_plot = $curplot
let boot_p = v(xdut.xbootp.ct) - v(xdut.xbootp.cb)
let boot_n = v(xdut.xbootn.ct) - v(xdut.xbootn.cb)

* readings
let cycles = 10
let times = vector(cycles)
let readings_p = vector(cycles)
let readings_n = vector(cycles)
let k = 0
while k < cycles
let t = (k + 1) * 40n - 1n
meas tran reading_p_v find boot_p at=$&t
meas tran reading_n_v find boot_n at=$&t
let times[k] = t
let readings_p[k] = reading_p_v
let readings_n[k] = reading_n_v
let k = k + 1
end

setplot new
let time_s = {$tran_plot}.times
let boot_p_v = {$tran_plot}.readings_p
let boot_n_v = {$tran_plot}.readings_n
setscale time_s
set wr_singlescale
set wr_vecnames
wrdata startup.txt boot_p_v boot_n_v
setplot $tran_plot
source $ROOT/benches/stress.inc
.endc
.end
