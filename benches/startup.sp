nevbuf bias start-up from enable and from a supply ramp

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/circuits/nevbuf_core.spice
.include $ROOT/circuits/nevbuf_analog.spice
.include circuits/nevbuf_bias.spice
.include circuits/nevbuf_stage1.spice
.include circuits/nevbuf_comp.spice
.include circuits/nevbuf_output.spice
.include circuits/nevbuf_pdsw.spice
.param vdd=1.8 cload=10p range=0
.param vstart={vdd} ten=0.5u elevel=0

* enable step, then a supply ramp with enable high
vdd vdd 0 pwl(0 {vstart} 10n {vstart} 1.01u {vdd})
ven enable 0 pwl(0 0 {ten} {elevel*vdd} {ten+2e-9} {vdd})
ren enable en 1k
rrel unclamp_raw 0 1meg
rrdy ready_raw 0 1meg
rseq vdd_seq 0 1meg
crst rst_n 0 5f

* DAC source, 2 kOhm
vsrc src 0 0.4
rsrc src vin 2k

* range pin, static
vrange range_level 0 {range*vdd}
rrange range_level range 1k

xdut vdd 0 vin vout vout en range ready vdd_seq rst_n unclamp_raw ready_raw nevbuf_analog
cload vout 0 {cload}

.options reltol=1e-4
.control
save v(en) v(vdd) v(xdut.bias_ok) i(vdd)
tran 1n 2.5u
let bias_ok = v(xdut.bias_ok)
write startup_en.raw v(en) v(vdd) bias_ok i(vdd)

* supply ramp with enable tied high
alterparam vstart=0
alterparam ten=1.01u
alterparam elevel=1
reset
tran 1n 3u
let bias_ok = v(xdut.bias_ok)
write startup_ramp.raw v(en) v(vdd) bias_ok i(vdd)
.endc
.end
