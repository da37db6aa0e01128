nevbuf first-stage operating point at both ends of the input range

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/circuits/nevbuf_core.spice
.include $ROOT/circuits/nevbuf_analog.spice
.include circuits/nevbuf_bias.spice
.include circuits/nevbuf_stage1.spice
.include circuits/nevbuf_comp.spice
.include circuits/nevbuf_output.spice
.include circuits/nevbuf_pdsw.spice
.param vdd=1.8 cload=10p vinv=0.65

* supply, enabled and released
vdd vdd 0 {vdd}
ven enable 0 {vdd}
ren enable en 1k
vrel relsrc 0 {vdd}
rrel relsrc unclamp_raw 1k
rrdy unclamp_raw ready_raw 1k
rseq vdd_seq 0 1meg

* DAC source, 2 kOhm
vsrc src 0 {vinv}
rsrc src vin 2k

* node A and mirror node admittance probes, one at a time, with vout, node B and the
* cascode gate held at AC ground
iprobe 0 xdut.xcore.a dc 0 ac 1
iprobem 0 xdut.xcore.xstage1.m dc 0 ac 0
choldout vout 0 1
choldb xdut.b 0 1
choldc xdut.vbnc 0 1

xdut vdd 0 vin vout vout en ready vdd_seq rst_n unclamp_raw ready_raw nevbuf_analog
cload vout 0 {cload}

.control
* top of the input range, worst at ss_cold, then the bottom, worst at ff_hot
foreach vin_level 0.65 0.15
  if $vin_level > 0.5
    set tag = "065"
  else
    set tag = "015"
  end
  alterparam vinv = $vin_level
  reset
  op
  let gmi = 1e6*@m.xdut.xcore.xstage1.xin.msky130_fd_pr__pfet_01v8[gm]
  let gmb = 1e6*(@m.xdut.xcore.xstage1.xmb.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xstage1.xmb.msky130_fd_pr__nfet_01v8[gmbs])
  let ratio = gmb/gmi
  let vgs_pair = v(xdut.xcore.xstage1.tail) - v(vin)
  let vsd_tail = v(vdd) - v(xdut.xcore.xstage1.tail)
  let tail_margin = vsd_tail - abs(@m.xdut.xcore.xstage1.xtail.msky130_fd_pr__pfet_01v8[vdsat])
  let va = v(xdut.xcore.a)
  let sink_margin = @m.xdut.xcore.xstage1.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xstage1.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  let casc_margin = @m.xdut.xcore.xstage1.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xstage1.xmb.msky130_fd_pr__nfet_01v8[vdsat]
  let pair_margin = abs(@m.xdut.xcore.xstage1.xin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xstage1.xin.msky130_fd_pr__pfet_01v8[vdsat])
  let mirror_margin = abs(@m.xdut.xcore.xstage1.xmir2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xstage1.xmir2.msky130_fd_pr__pfet_01v8[vdsat])
  let out_margin = @m.xdut.xcore.xoutput.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xoutput.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  let itail = 1e6*abs(@m.xdut.xcore.xstage1.xtail.msky130_fd_pr__pfet_01v8[id])
  echo "gmi_us_$tag = $&gmi"
  echo "gmb_us_$tag = $&gmb"
  set gmb_held = $&gmb
  echo "gmb_over_gmi_$tag = $&ratio"
  echo "pair_vgs_v_$tag = $&vgs_pair"
  echo "tail_vsd_v_$tag = $&vsd_tail"
  echo "tail_margin_v_$tag = $&tail_margin"
  echo "node_a_v_$tag = $&va"
  echo "sink_margin_v_$tag = $&sink_margin"
  echo "cascode_margin_v_$tag = $&casc_margin"
  echo "pair_margin_v_$tag = $&pair_margin"
  echo "mirror_margin_v_$tag = $&mirror_margin"
  echo "output_sink_margin_v_$tag = $&out_margin"
  echo "tail_ua_$tag = $&itail"

  * node A pole g_mB / C_A, from the admittance at 100 MHz less C_C
  ac lin 1 100meg 100meg
  let ya = 1/v(xdut.xcore.a)
  let ca = imag(ya)/(2*pi*1e8) - @c.xdut.xcore.xcomp.xcc1.c1[capacitance]*5
  let ca_pf = 1e12*ca
  let pole = 1e-6*($gmb_held*1e-6)/(2*pi*ca)
  echo "node_a_cap_pf_$tag = $&ca_pf"
  echo "node_a_pole_mhz_$tag = $&pole"

  * mirror pole, conductance at 1 kHz over capacitance at 100 MHz
  alter @iprobe[acmag] = 0
  alter @iprobem[acmag] = 1
  ac lin 1 1k 1k
  let gm_node = real(1/v(xdut.xcore.xstage1.m))
  set gm_held = $&gm_node
  ac lin 1 100meg 100meg
  let cm = imag(1/v(xdut.xcore.xstage1.m))/(2*pi*1e8)
  let cm_pf = 1e12*cm
  let mirror_pole = 1e-6*$gm_held/(2*pi*cm)
  echo "mirror_cap_pf_$tag = $&cm_pf"
  echo "mirror_pole_mhz_$tag = $&mirror_pole"
  alter @iprobe[acmag] = 1
  alter @iprobem[acmag] = 0
end
.endc
.end
