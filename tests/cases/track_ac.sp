sampler static track case, S1 gates on DC sources at the boosted level, 1 V differential ac
* tests/crosscheck.test puts the models, .temp, the options, .param vdd vcm vgatep vgaten and the sampler's
* netlist between the title and these lines.

* the sampler's track path with S1's gates on DC sources: inputs vinp and vinn
.include $ROOT/tests/cases/static_track.spice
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
