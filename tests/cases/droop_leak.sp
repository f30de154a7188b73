sampler hold state at DC, bottom plates forced at their held voltages
* tests/droop.test puts the models, .temp, the options, .param vdd vcm amplitude heldp heldn and the sampler's
* netlist between the title and these lines.

xdut vinp vinn vcm clk voutp voutn vdd 0 sampler
vdd vdd 0 {vdd}
vcm vcm 0 {vcm}

* clk low, so the phases settle at their hold values
vclk clk 0 0

* inputs at -full scale, as after the bench's step
vinp vinp 0 {vcm-amplitude}
vinn vinn 0 {vcm+amplitude}

* bottom plates forced, so that their sources carry the leakage
vheldp voutp 0 dc {heldp} ac 1
vheldn voutn 0 dc {heldn} ac 0

* a lone pair of holding capacitors, for C_H as the model gives it
xref 0 refp 0 refn 0 sampler_hold
vrefp refp 0 dc 0 ac 1
vrefn refn 0 dc 0

.control
set num_threads = 1
op
let leak_p = i(vheldp)
let leak_n = i(vheldn)
echo "leak_p_a = $&leak_p"
echo "leak_n_a = $&leak_n"
let tp = v(xdut.tp)
let tn = v(xdut.tn)
echo "top_p_v = $&tp"
echo "top_n_v = $&tn"

* Each node's capacitance is the imaginary part of its source's current over 2 pi f, at a frequency where the
* top plates sit on vcm through S3.
ac lin 1 1meg 1meg
let c_ref = abs(imag(i(vrefp))) / (2 * pi * 1e6)
let c_p = abs(imag(i(vheldp))) / (2 * pi * 1e6)
echo "cap_ref_f = $&c_ref"
echo "cap_p_f = $&c_p"
alter @vheldp[acmag] = 0
alter @vheldn[acmag] = 1
ac lin 1 1meg 1meg
let c_n = abs(imag(i(vheldn))) / (2 * pi * 1e6)
echo "cap_n_f = $&c_n"
.endc
.end
