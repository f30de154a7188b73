sampler start-up, vdd ramped from 0 in 100 ns with clk running, S1's gate read before each falling clk edge
.param period=40n edge=50p ramp=100n vcm=0.2

xdut vinp vinn vcm clk voutp voutn vdd 0 sampler
vdd vdd 0 pwl(0 0 {ramp} {vdd})
vcm vcm 0 {vcm}
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}

* clk swings to the full vdd from the start, above the ramping supply; it drives only gates. The run starts
* from every node at 0 V (uic), the supply being off, rather than from an operating point with no supply.
* S1's gate-source voltage is read 1 ns before each falling clk edge, at the end of a track phase, and the
* moment vdd reaches its final value goes to startup.tcl with the readings.
.control
set num_threads = 1
tran 50p 800n uic
set tran_plot = $curplot
let gate_p = v(xdut.xbootp.g) - v(vinp)
let gate_n = v(xdut.xbootn.g) - v(vinn)

* end of the supply ramp
let vdd_end = v(vdd)[length(v(vdd)) - 1]
meas tran supply_s when v(vdd)=$&vdd_end rise=1

* readings
let cycles = 20
let times = vector(cycles)
let readings_p = vector(cycles)
let readings_n = vector(cycles)
let k = 0
while k < cycles
let t = k * 40n + 19n
meas tran reading_p_v find gate_p at=$&t
meas tran reading_n_v find gate_n at=$&t
let times[k] = t
let readings_p[k] = reading_p_v
let readings_n[k] = reading_n_v
let k = k + 1
end

setplot new
let time_s = {$tran_plot}.times
let gate_p_v = {$tran_plot}.readings_p
let gate_n_v = {$tran_plot}.readings_n
let supply_s = 0 * time_s + {$tran_plot}.supply_s
setscale time_s
set wr_singlescale
set wr_vecnames
wrdata startup.txt gate_p_v gate_n_v supply_s
setplot $tran_plot
source $ROOT/benches/stress.inc
.endc
.end
