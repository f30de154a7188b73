* a held sample read 5 ns and 19 ns after the top-plate reset S3 closes
* Ideal switches and capacitors stand for the block, so this is a case of the plan and not of the sampler.
* S3 is given 200 kohm: each top plate then sees C_H in series with C_P (30 fF), and the differential time
* constant is r3 x 30 fF / 2 = 3 ns.
* hand figure: vout_d(t) = -vin_d C_H / (C_H + C_P) (1 - exp(-t / 3 ns))
.param ch=60f cp=60f vcm=0.25 r3=200k
vinp inp 0 dc {vcm+0.15}
vinn inn 0 dc {vcm-0.15}
vcmsrc cm 0 dc {vcm}
vp2 p2 0 pwl(0 1 10n 1 10.01n 0)
vp1 p1 0 pwl(0 1 10.1n 1 10.11n 0)
vp3 p3 0 pwl(0 0 10.3n 0 10.31n 1)
s1p inp tp p1 0 swm
s1n inn tn p1 0 swm
s2p bp cm p2 0 swm
s2n bn cm p2 0 swm
s3 tp tn p3 0 sw3
chp tp bp {ch}
chn tn bn {ch}
cpp bp 0 {cp}
cpn bn 0 {cp}
.model swm sw vt=0.5 vh=0.1 ron=100 roff=1e15
.model sw3 sw vt=0.5 vh=0.1 ron={r3} roff=1e15
.tran 5p 30n
.control
run
meas tran vinp_9 find v(inp) at=9n
meas tran vinn_9 find v(inn) at=9n
meas tran vp_5 find v(bp) at=15.31n
meas tran vn_5 find v(bn) at=15.31n
meas tran vp_19 find v(bp) at=29.31n
meas tran vn_19 find v(bn) at=29.31n
let vout_5ns = vp_5 - vn_5
let vout_19ns = vp_19 - vn_19
let vin_d = vinp_9 - vinn_9
echo "vin_d_v = $&vin_d"
echo "vout_5ns_v = $&vout_5ns"
echo "vout_19ns_v = $&vout_19ns"
.endc
.end
