nevbuf settling, 0.15 V to 0.65 V and back into 10 pF

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/circuits/nevbuf_core.spice
.include $ROOT/circuits/nevbuf_analog.spice
.include circuits/nevbuf_bias.spice
.include circuits/nevbuf_stage1.spice
.include circuits/nevbuf_comp.spice
.include circuits/nevbuf_output.spice
.include circuits/nevbuf_pdsw.spice
.param vdd=1.8 cload=10p pin=0 range=0

* supply, enabled and released
* The run starts from the operating point of the on state, because the start-up is the
* subject of other benches and triples the run time on the extracted core.
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vrel relsrc 0 {vdd}
rrel relsrc unclamp_raw 1k
rrdy unclamp_raw ready_raw 1k
rseq vdd_seq 0 1meg
crst rst_n 0 5f

* DAC source, 2 kOhm, 2 ns edges
vsrc src 0 pwl(0 0.15 0.2u 0.15 0.202u 0.65 1.2u 0.65 1.202u 0.15)
rsrc src vin 2k

* range pin, static
vrange range_level 0 {range*vdd}
rrange range_level range 1k

xdut vdd 0 vin vout vout en range ready vdd_seq rst_n unclamp_raw ready_raw nevbuf_analog
cready ready 0 50f

* load, or with pin = 1 the external pin: pad and ESD, bond wire and package, board
cload vout 0 {pin > 0.5 ? 2p : cload}
rpin vout pin_wire {pin > 0.5 ? 0.5 : 1e12}
lpin pin_wire board 3n
cboard board 0 48p

.options reltol=1e-4

* start from the bias's on state
* The bias detector has an unstable equilibrium, which the operating point can land on with
* some mismatch draws even through a nodeset. From there det drifts to its on level within
* about 0.5 us and moves the bias lines during the steps, so det is held at its on level for
* the operating point and let go at the start of the transient.
.ic v(xdut.xbias.det)=0

.control
save v(vout) v(vin)
tran 0.2n 2.2u
write settle.raw v(vout) v(vin)
.endc
.end
