sampler held-sample SFDR, 0.6 Vppd at fin = 113/64 fs, fs = 25 MHz
.param period=40n edge=50p fin={113/64/period} amplitude=0.15 vcm=0.2

xdut vinp vinn vcm clk voutp voutn vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vinp vinp 0 sin({vcm} {amplitude} {fin})
vinn vinn 0 sin({vcm} {-amplitude} {fin})

.control
set num_threads = 1
tran 50p 2721.1n
meas tran idd avg i(vdd) from=160n to=2720n
let idd_ua = -idd * 1e6
echo "idd_ua = $&idd_ua"

let tp = v(xdut.tp)
let tn = v(xdut.tn)
let s1p_gate = v(xdut.xbootp.g)
let s1n_gate = v(xdut.xbootn.g)
let s2p_gate = v(xdut.early)
let s2n_gate = v(xdut.early)
set wr_singlescale
set wr_vecnames
wrdata sfdr.txt clk vinp vinn voutp voutn tp tn vcm s1p_gate s1n_gate s2p_gate s2n_gate

* numdgt also sets the digits of wrdata, so it is raised only after sfdr.txt is written
let fin_hz = @vinp[sin][2]
set numdgt = 15
print fin_hz > sfdr_fin.txt
source $ROOT/benches/stress.inc
.endc
.end
