sampler S2 in hold, capacitance from its b side to each of its other terminals, and one holding capacitor
* sizing/heldgain.tcl puts the models, .temp, .param vdd vcm and the subcircuits sampler_s2 and sampler_hold
* between the title and these lines, and the junction probes of S2's devices before .endc.

* S2 off, its b-side dummy on, b at vcm with 1 V of ac
xs2 a b g gn body sampler_s2
va a 0 {vcm}
vb b 0 dc {vcm} ac 1
vg g 0 0
vgn gn 0 {vdd}
vbody body 0 0

* a lone pair of holding capacitors, for C_H as the model gives it
xhold 0 holdp 0 holdn 0 sampler_hold
vholdp holdp 0 dc 0 ac 1
vholdn holdn 0 dc 0

.control
set num_threads = 1
ac lin 1 1meg 1meg
let omega = 2 * pi * 1e6
let c_a = imag(i(va)) / omega
let c_g = imag(i(vg)) / omega
let c_gn = imag(i(vgn)) / omega
let c_body = imag(i(vbody)) / omega
let c_total = -imag(i(vb)) / omega
let c_hold = -imag(i(vholdp)) / omega
echo "c_a_f = $&c_a"
echo "c_g_f = $&c_g"
echo "c_gn_f = $&c_gn"
echo "c_body_f = $&c_body"
echo "c_total_f = $&c_total"
echo "c_hold_f = $&c_hold"
op
.endc
.end
