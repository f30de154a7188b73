sampler static track case at the noise bench's point, .noise across the holding capacitors, then trnoise in series with each input
* tests/noise.test puts the models, .temp, the options, .param vdd vcm vgatep vgaten noise_rms noise_step and
* the sampler's netlist between the title and these lines.

* the sampler's track path with S1's gates on DC sources: inputs vinp and vinn
.include $ROOT/tests/cases/static_track.spice
vinp sourcep 0 dc {vcm} ac 1
vinn sourcen 0 dc {vcm} ac 1
vnoisep vinp sourcep dc 0 trnoise({noise_rms} {noise_step} 0 0)
vnoisen vinn sourcen dc 0 trnoise({noise_rms} {noise_step} 0 0)

* differential voltage across the holding capacitors
eplus plus 0 tp voutp 1
eminus minus 0 tn voutn 1

* ngspice's noise analysis drives the named input alone, whatever the ac values of the sources.
.control
set num_threads = 1
set wr_singlescale
noise v(plus,minus) vinp dec 50 1meg 1t
echo "onoise_total_v = $&onoise_total"
setplot noise1
wrdata noise_p.txt onoise_spectrum inoise_spectrum
noise v(plus,minus) vinn dec 50 1meg 1t
setplot noise3
wrdata noise_n.txt onoise_spectrum inoise_spectrum

tran 250p 2510n 0 50p
linearize v(plus) v(minus)
let held = v(plus) - v(minus)
wrdata static.txt held
.endc
.end
