sampler hold droop, +full scale sampled, input stepped to -full scale in hold
.param period=40n edge=50p vcm=0.2 amplitude=0.15 sample={3.5*period} step={3.5*period+2n}

xdut vinp vinn vcm clk voutp voutn vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vclk clk 0 pwl(0 0 {edge} {vdd}
+ {0.5*period} {vdd} {0.5*period+edge} 0 {period} 0 {period+edge} {vdd}
+ {1.5*period} {vdd} {1.5*period+edge} 0 {2*period} 0 {2*period+edge} {vdd}
+ {2.5*period} {vdd} {2.5*period+edge} 0 {3*period} 0 {3*period+edge} {vdd}
+ {sample} {vdd} {sample+edge} 0)
vinp vinp 0 pwl(0 {vcm+amplitude} {step} {vcm+amplitude} {step+100p} {vcm-amplitude})
vinn vinn 0 pwl(0 {vcm-amplitude} {step} {vcm-amplitude} {step+100p} {vcm+amplitude})

* The held outputs are valid 5 ns after the sampling edge, so the 20 ns window starts 1 ns after that, at
* 146.025 ns, and the hold lasts 27 ns.
.control
set num_threads = 1
tran 10p 167n 0 50p
let held = v(voutp) - v(voutn)
meas tran held_start find held at=146.025n
meas tran held_end find held at=166.025n
let droop_mv = abs(held_end - held_start) * 1e3
echo "droop_mv = $&droop_mv"
source $ROOT/benches/stress.inc
.endc
.end
