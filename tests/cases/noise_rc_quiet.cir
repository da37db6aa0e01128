* RC low-pass behind a noiseless resistor, kT/2C output noise test deck
vsrc in 0 dc 0 ac 1
* noisy=0 must silence rs, which leaves half of kT/C at the output
rs in mid 10k noisy=0
r1 mid out 10k
c1 out 0 1p
.temp 27
.control
noise v(out) vsrc dec 50 1 1e12 1
setplot noise1
write noise.raw all
setplot noise2
write noise_total.raw onoise_total
.endc
.end
