* held gain of a bottom-plate sampler with a parasitic from each output to vss
* Ideal switches and capacitors stand for the block, so this is a case of the plan and not of the sampler.
* hand figure: vout_d / vin_d = -C_H / (C_H + C_P)
.param ch=60f cp=60f vcm=0.25
vinp inp 0 dc {vcm+0.15}
vinn inn 0 dc {vcm-0.15}
vcmsrc cm 0 dc {vcm}
* S2 opens, then S1, then S3 closes
vp2 p2 0 pwl(0 1 10n 1 10.01n 0)
vp1 p1 0 pwl(0 1 10.1n 1 10.11n 0)
vp3 p3 0 pwl(0 0 10.3n 0 10.31n 1)
s1p inp tp p1 0 swm
s1n inn tn p1 0 swm
s2p bp cm p2 0 swm
s2n bn cm p2 0 swm
s3 tp tn p3 0 swm
chp tp bp {ch}
chn tn bn {ch}
cpp bp 0 {cp}
cpn bn 0 {cp}
.model swm sw vt=0.5 vh=0.1 ron=100 roff=1e15
.tran 5p 20n
.control
run
meas tran vinp_9 find v(inp) at=9n
meas tran vinn_9 find v(inn) at=9n
meas tran voutp_19 find v(bp) at=19n
meas tran voutn_19 find v(bn) at=19n
let held_gain = (voutp_19 - voutn_19) / (vinp_9 - vinn_9)
echo "held_gain = $&held_gain"
.endc
.end
