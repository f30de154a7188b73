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
