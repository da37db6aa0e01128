* RC low-pass, kT/C output noise test deck
vsrc in 0 dc 0 ac 1
r1 in out 10k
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
