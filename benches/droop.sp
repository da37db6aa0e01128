nevbuf supply steps while on, clock stopped after ready

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/nevbuf_seq.spice
.include $ROOT/circuits/nevbuf_core.spice
.include $ROOT/circuits/nevbuf_analog.spice
.include $ROOT/circuits/nevbuf.spice
.include circuits/nevbuf_bias.spice
.include circuits/nevbuf_stage1.spice
.include circuits/nevbuf_comp.spice
.include circuits/nevbuf_output.spice
.include circuits/nevbuf_pdsw.spice
.param vdd=1.8 cload=10p range=0

* supply 1.98 V, down to 1.62 V at 4 us and back at 7 us, 5 ns edges
vdd vdd 0 pwl(0 1.98 4u 1.98 4.005u 1.62 7u 1.62 7.005u 1.98)
ven enable 0 pwl(0 0 0.2u 0 0.202u 1.98 4u 1.98 4.005u 1.62 7u 1.62 7.005u 1.98)
ren enable en 1k

* 16 MHz clock, stopped after 48 cycles (3 us)
vclk clksrc 0 pulse(0 1.98 0 2n 2n 29.25n 62.5n 48)
rclk clksrc clk 1k

* count = 4
rc0 count0 0 10k
rc1 count1 0 10k
rc2 count2 vdd 10k
rc3 count3 0 10k

* DAC source, 2 kOhm
vsrc src 0 0.4
rsrc src vin 2k

* range pin, static
vrange range_level 0 {range*vdd}
rrange range_level range 1k

xdut vdd 0 vin vout en clk count0 count1 count2 count3 range ready nevbuf
cload vout 0 {cload}
cready ready 0 50f

.options reltol=1e-4
.control
save v(ready) v(vout) v(vdd) v(vin)
tran 0.5n 10u
write droop.raw v(ready) v(vout) v(vdd) v(vin)
.endc
.end
