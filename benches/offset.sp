nevbuf input offset

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/circuits/nevbuf_core.spice
.include $ROOT/circuits/nevbuf_analog.spice
.include circuits/nevbuf_bias.spice
.include circuits/nevbuf_stage1.spice
.include circuits/nevbuf_comp.spice
.include circuits/nevbuf_output.spice
.include circuits/nevbuf_pdsw.spice
.param vdd=1.8 cload=10p vin=0.4 range=0

* supply, enabled and released
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vrel relsrc 0 {vdd}
rrel relsrc unclamp_raw 1k
rrdy unclamp_raw ready_raw 1k
rseq vdd_seq 0 1meg

* DAC source, 2 kOhm
vsrc src 0 {vin}
rsrc src vin 2k

* range pin, static
vrange range_level 0 {range*vdd}
rrange range_level range 1k

xdut vdd 0 vin vout vout en range ready vdd_seq rst_n unclamp_raw ready_raw nevbuf_analog
cload vout 0 {cload}

* start from the bias's on state
* The bias detector has an unstable equilibrium with bias_ok low, which the operating point
* can land on with some mismatch draws, so det is steered to its on level.
.nodeset v(xdut.xbias.det)=0

.control
op
let offset = 1000*(v(vout) - v(src))
echo "offset_mv = $&offset"
.endc
.end
