sampler pedestal, both inputs at vcm, read 5 ns into the second hold
.param period=40n edge=50p vcm=0.2

xdut vinp vinn vcm clk voutp voutn vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vinp vinp 0 {vcm}
vinn vinn 0 {vcm}

.control
set num_threads = 1
tran 10p 66n 0 50p
meas tran held find v(voutp) at=65.025n
meas tran held_n find v(voutn) at=65.025n
let ped_mv = (held - held_n) * 1e3
echo "ped_mv = $&ped_mv"
source $ROOT/benches/stress.inc
.endc
.end
