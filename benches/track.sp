sampler track bandwidth, 10 mV differential step after four clock cycles
.param period=40n edge=50p vcm=0.2 step=5m tstep={4*period+10n}

xdut vinp vinn vcm clk voutp voutn vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vclk clk 0 pwl(0 0 {edge} {vdd}
+ {0.5*period} {vdd} {0.5*period+edge} 0 {period} 0 {period+edge} {vdd}
+ {1.5*period} {vdd} {1.5*period+edge} 0 {2*period} 0 {2*period+edge} {vdd}
+ {2.5*period} {vdd} {2.5*period+edge} 0 {3*period} 0 {3*period+edge} {vdd}
+ {3.5*period} {vdd} {3.5*period+edge} 0 {4*period} 0 {4*period+edge} {vdd})
vinp vinp 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1p} {vcm+step})
vinn vinn 0 pwl(0 {vcm} {tstep} {vcm} {tstep+1p} {vcm-step})

.control
set num_threads = 1
tran 2p 175n 0 5p
let vcap = v(xdut.tp) - v(voutp) - v(xdut.tn) + v(voutn)
meas tran before find vcap at=169.9n
meas tran after find vcap at=174n
let low = before + 0.1 * (after - before)
let high = before + 0.9 * (after - before)
meas tran t_low when vcap=$&low cross=1 from=170n
meas tran t_high when vcap=$&high cross=1 from=170n
let bw_hz = 0.35 / (t_high - t_low)
echo "bw_hz = $&bw_hz"
source $ROOT/benches/stress.inc
.endc
.end
