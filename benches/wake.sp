nevbuf wake-up from enable to ready, count = 1, 4 and 0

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
.param vdd=1.8 cload=10p bit0=1 bit2=0 range=0

* supply and enable
vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 0.5u 0 0.502u {vdd})
ren enable en 1k

* 16 MHz clock, 1 kOhm, 2 ns edges
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 29.25n 62.5n)
rclk clksrc clk 1k

* count pins
vbit0 bit0src 0 {bit0*vdd}
vbit2 bit2src 0 {bit2*vdd}
rc0 count0 bit0src 10k
rc1 count1 0 10k
rc2 count2 bit2src 10k
rc3 count3 0 10k

* DAC source at the top of the range, 2 kOhm
vsrc src 0 0.65
rsrc src vin 2k

* range pin, static
vrange range_level 0 {range*vdd}
rrange range_level range 1k

xdut vdd 0 vin vout en clk count0 count1 count2 count3 range ready nevbuf
cload vout 0 {cload}
cready ready 0 50f

.options reltol=1e-4
.control
save v(en) v(ready) v(vout) v(vdd) v(xdut.xanalog.bias_ok) v(xdut.xanalog.xpdsw.unclamp) v(xdut.xanalog.vbnc)
tran 0.5n 3.5u
write wake_n1.raw v(en) v(ready) v(vout) v(vdd) v(xdut.xanalog.bias_ok) v(xdut.xanalog.xpdsw.unclamp) v(xdut.xanalog.vbnc)

* count = 4
alterparam bit0=0
alterparam bit2=1
reset
tran 0.5n 3.5u
write wake_n4.raw v(en) v(ready) v(vout) v(vdd) v(xdut.xanalog.bias_ok) v(xdut.xanalog.xpdsw.unclamp) v(xdut.xanalog.vbnc)

* count = 0, read as 16
alterparam bit2=0
reset
tran 0.5n 3.5u
write wake_n0.raw v(en) v(ready) v(vout) v(vdd) v(xdut.xanalog.bias_ok) v(xdut.xanalog.xpdsw.unclamp) v(xdut.xanalog.vbnc)
.endc
.end
