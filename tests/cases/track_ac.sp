sampler static track case, S1 gates on DC sources at the boosted level, 1 V differential ac
* tests/crosscheck.test puts the models, .temp, the options, .param vdd vcm vgatep vgaten and the sampler's
* netlist between the title and these lines.

* input switches, p-well at the input, ring at vdd
xs1p vinp gatep tp vinp vdd sampler_s1
xs1n vinn gaten tn vinn vdd sampler_s1

* holding capacitors
xhold tp voutp tn voutn 0 sampler_hold

* bottom-plate switches closed, dummies off
xs2p vcm voutp vdd 0 0 sampler_s2
xs2n vcm voutn vdd 0 0 sampler_s2

* top-plate resets open
xs3p tp vcm 0 0 0 sampler_s3
xs3n tn vcm 0 0 0 sampler_s3

vdd vdd 0 {vdd}
vcm vcm 0 {vcm}
vgatep gatep 0 {vgatep}
vgaten gaten 0 {vgaten}
vinp vinp 0 dc {vcm} ac 0.5
vinn vinn 0 dc {vcm} ac 0.5 180

.control
set num_threads = 1
ac dec 50 1meg 100g
let mag = abs(v(tp) - v(voutp) - v(tn) + v(voutn))
set wr_singlescale
wrdata track_ac.txt mag
.endc
.end
