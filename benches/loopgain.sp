nevbuf loop gain by double injection in the feedback wire

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/circuits/nevbuf_core.spice
.include $ROOT/circuits/nevbuf_analog.spice
.include circuits/nevbuf_bias.spice
.include circuits/nevbuf_stage1.spice
.include circuits/nevbuf_comp.spice
.include circuits/nevbuf_output.spice
.include circuits/nevbuf_pdsw.spice
.param vdd=1.8 cload=10p vin=0.4 pin=0 range=0

* supply, enabled and released
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vrel relsrc 0 {vdd}
rrel relsrc unclamp_raw 1k
rrdy unclamp_raw ready_raw 1k
rseq vdd_seq 0 1meg
crst rst_n 0 5f

* DAC source, 2 kOhm
vsrc src 0 {vin}
rsrc src vin 2k

* Tian probe, lx on the fb side
vlg lx ly dc 0 ac 1
ilg 0 lx dc 0 ac 0

* node A probe and AC holds of vout, node B and the cascode gate, idle until the loop is measured
iprobe 0 xdut.xcore.a dc 0 ac 0
cholda ly hold 1e-18
vhold hold 0 0
choldb xdut.b 0 1e-18
choldc xdut.vbnc 0 1e-18

* range pin, static
vrange range_level 0 {range*vdd}
rrange range_level range 1k

xdut vdd 0 vin lx ly en range ready vdd_seq rst_n unclamp_raw ready_raw nevbuf_analog
cready ready 0 50f

* load, or with pin = 1 the external pin: pad and ESD, bond wire and package, board
cload ly 0 {pin > 0.5 ? 2p : cload}
rpin ly pin_wire {pin > 0.5 ? 0.5 : 1e12}
lpin pin_wire board 3n
cboard board 0 48p

* start from the bias's on state
* The bias detector has an unstable equilibrium with bias_ok low, which the operating point
* can land on with some mismatch draws, so det is steered to its on level.
.nodeset v(xdut.xbias.det)=0

.control
op

* voltage injection
* 200 points a decade, because the pin's pad resonance near 1.7 GHz turns the phase by
* 90 degrees within 5%
ac dec 200 10 2g
write loop_v.raw v(lx) v(ly) i(vlg)

* current injection
alter @vlg[acmag] = 0
alter @ilg[acmag] = 1
ac dec 200 10 2g
write loop_i.raw v(lx) v(ly) i(vlg)

* g_mB and C_C from node A with vout, node B and the cascode gate held
* Device parameters are not read, because the extracted core renumbers its devices. The
* conductance into node A is g_m + g_mb of M_B plus output conductances of about 2% of it,
* and the current that node A drives into the held vout flows through C_C alone.
alter @ilg[acmag] = 0
alter @iprobe[acmag] = 1
alter cholda = 1
alter choldb = 1
alter choldc = 1
ac lin 1 1k 1k
let gmb = 1e6*real(1/v(xdut.xcore.a))
echo "gmb_us = $&gmb"
ac lin 1 10meg 10meg
let cc = 1e12*imag(i(vhold)/v(xdut.xcore.a))/(2*pi*1e7)
echo "cc_pf = $&cc"
.endc
.end
