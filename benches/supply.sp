nevbuf supply current enabled and disabled, sequencer included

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

* supply and enable, off after 4 us
vdd vdd 0 {vdd}
ven enable 0 pwl(0 0 0.2u 0 0.202u {vdd} 4u {vdd} 4.002u 0)
ren enable en 1k

* 16 MHz clock, 1 kOhm, 2 ns edges
vclk clksrc 0 pulse(0 {vdd} 0 2n 2n 29.25n 62.5n)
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
save i(vdd) v(ready)
tran 0.5n 7u
meas tran ion avg i(vdd) from=3u to=3.9u
meas tran ioff avg i(vdd) from=6u to=7u
let idd_on = -1e6*ion
let idd_off = -1e9*ioff
echo "idd_on_ua = $&idd_on"
echo "idd_off_na = $&idd_off"
.endc
.end
