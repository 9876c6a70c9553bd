taycap noise: comparator preamplifier at AVDD/2, latch held in reset
.include ../spice/comparator.sp
.include bench_sources.inc

* COMPARATOR, LATCH IN RESET
* ngspice has no periodic noise analysis, so this is the preamplifier's small-signal noise
* with the clock low. The latch's own noise and the sampling are not in it.
xcmp inp vth clkc d ibias avdd 0 comparator
vclkc clkc 0 0
xcwd d 0 cparasitic c=8f

* INPUT AT THE THRESHOLD
vin inp vth dc 0 ac 1

.control
ac lin 1 1k 1k
let gain = mag(v(xcmp.amp_inp) - v(xcmp.amp_inm))
set preamp_gain = "$&gain"
noise v(xcmp.amp_inp, xcmp.amp_inm) vin dec 20 1k 10g
setplot noise2
let output_uv = onoise_total*1e6
let input_uv = onoise_total/$preamp_gain*1e6
echo "preamp_gain = $preamp_gain"
echo "output_noise_uv = $&output_uv"
echo "input_noise_uv = $&input_uv"
.endc
.end
