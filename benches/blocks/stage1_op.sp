nevbuf first-stage operating point at both ends of the input range

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/circuits/nevbuf_core.spice
.include $ROOT/circuits/nevbuf_analog.spice
.include circuits/nevbuf_bias.spice
.include circuits/nevbuf_stage1.spice
.include circuits/nevbuf_comp.spice
.include circuits/nevbuf_output.spice
.include circuits/nevbuf_pdsw.spice
.param vdd=1.8 cload=10p vinv=0.65 range=0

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

* admittance probes, one at a time, with vout and the cascode gates held at AC ground
* The holds of node B, node A and the mirror node are switched per measurement.
iprobe 0 xdut.xcore.a dc 0 ac 1
iprobem 0 xdut.xcore.xstage1.m dc 0 ac 0
iprobeb 0 xdut.b dc 0 ac 0
iprobecm 0 xdut.xcore.xstage1.cm dc 0 ac 0
iprobecb 0 xdut.xcore.xstage1.cb dc 0 ac 0
choldout vout 0 1
choldb xdut.b 0 1
cholda xdut.xcore.a 0 1e-18
choldm xdut.xcore.xstage1.m 0 1e-18
choldc xdut.vbnc 0 1
choldpc xdut.vbpc 0 1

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

  * operating point
  let gmi = 1e6*@m.xdut.xcore.xstage1.xin.msky130_fd_pr__pfet_01v8[gm]
  let gmb = 1e6*(@m.xdut.xcore.xstage1.xmb.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xstage1.xmb.msky130_fd_pr__nfet_01v8[gmbs])
  let gdsb = @m.xdut.xcore.xstage1.xmb.msky130_fd_pr__nfet_01v8[gds]
  let ratio = gmb/gmi
  * C_C with the switched unit in range 1, where v(range) is vdd
  let cc = 5*@c.xdut.xcore.xcomp.xcc1.c1[capacitance] + @c.xdut.xcore.xcomp.xccr.c1[capacitance]*v(range)/v(vdd)
  let gbw = 1e-6*(gmi*1e-6)/(2*pi*cc)
  let vgs_pair = v(xdut.xcore.xstage1.tail) - v(vin)
  let vsd_tail = v(vdd) - v(xdut.xcore.xstage1.tail)
  let tail_margin = vsd_tail - abs(@m.xdut.xcore.xstage1.xtail.msky130_fd_pr__pfet_01v8[vdsat])
  let va = v(xdut.xcore.a)
  let vb = v(xdut.b)
  let vm = v(xdut.xcore.xstage1.m)
  let vbpc = v(xdut.vbpc)
  let sink_margin = @m.xdut.xcore.xstage1.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xstage1.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  let casc_margin = @m.xdut.xcore.xstage1.xmb.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xstage1.xmb.msky130_fd_pr__nfet_01v8[vdsat]
  let pair_margin = abs(@m.xdut.xcore.xstage1.xin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xstage1.xin.msky130_fd_pr__pfet_01v8[vdsat])
  let mirror_margin = abs(@m.xdut.xcore.xstage1.xmir2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xstage1.xmir2.msky130_fd_pr__pfet_01v8[vdsat])
  let out_casc_margin = abs(@m.xdut.xcore.xstage1.xmc2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xstage1.xmc2.msky130_fd_pr__pfet_01v8[vdsat])
  let diode_casc_margin = abs(@m.xdut.xcore.xstage1.xmc.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xstage1.xmc.msky130_fd_pr__pfet_01v8[vdsat])
  let vbpc_sink_margin = @m.xdut.xbias.xmnpc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xbias.xmnpc.msky130_fd_pr__nfet_01v8[vdsat]
  let out_margin = @m.xdut.xcore.xoutput.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xcore.xoutput.xsink.msky130_fd_pr__nfet_01v8[vdsat]
  let itail = 1e6*abs(@m.xdut.xcore.xstage1.xtail.msky130_fd_pr__pfet_01v8[id])
  echo "gmi_us_$tag = $&gmi"
  echo "gmb_us_$tag = $&gmb"
  set gmb_held = $&gmb
  set gdsb_held = $&gdsb
  set gbw_held = $&gbw
  set cc_held = $&cc
  echo "gmb_over_gmi_$tag = $&ratio"
  echo "gbw_mhz_$tag = $&gbw"
  echo "pair_vgs_v_$tag = $&vgs_pair"
  echo "tail_vsd_v_$tag = $&vsd_tail"
  echo "tail_margin_v_$tag = $&tail_margin"
  echo "node_a_v_$tag = $&va"
  echo "node_b_v_$tag = $&vb"
  echo "mirror_node_v_$tag = $&vm"
  echo "vbpc_v_$tag = $&vbpc"
  echo "sink_margin_v_$tag = $&sink_margin"
  echo "cascode_margin_v_$tag = $&casc_margin"
  echo "pair_margin_v_$tag = $&pair_margin"
  echo "mirror_margin_v_$tag = $&mirror_margin"
  echo "output_cascode_margin_v_$tag = $&out_casc_margin"
  echo "diode_cascode_margin_v_$tag = $&diode_casc_margin"
  echo "vbpc_sink_margin_v_$tag = $&vbpc_sink_margin"
  echo "output_sink_margin_v_$tag = $&out_margin"
  echo "tail_ua_$tag = $&itail"

  * switched unit's zero, from its switch's on-resistance; meaningful in range 1 only
  let r_switch = 1/@m.xdut.xcore.xcomp.xccr_on.msky130_fd_pr__nfet_01v8[gds]
  let unit_zero = 1e-6/(2*pi*r_switch*@c.xdut.xcore.xcomp.xccr.c1[capacitance])
  let unit_zero_gbw = unit_zero/gbw
  let r_switch_k = 1e-3*r_switch
  echo "cc_switch_kohm_$tag = $&r_switch_k"
  echo "cc_unit_zero_gbw_$tag = $&unit_zero_gbw"

  * node A pole g_mB / C_A, from the admittance at 100 MHz less C_C, node B held
  ac lin 1 100meg 100meg
  let ya = 1/v(xdut.xcore.a)
  let ca = imag(ya)/(2*pi*1e8) - $cc_held
  let ca_pf = 1e12*ca
  let pole = 1e-6*($gmb_held*1e-6)/(2*pi*ca)
  let pole_gbw = pole/$gbw_held
  echo "node_a_cap_pf_$tag = $&ca_pf"
  echo "node_a_pole_mhz_$tag = $&pole"
  echo "node_a_pole_gbw_$tag = $&pole_gbw"

  * resistance looking down from node B, M_B's drain over node A
  * Node A's own resistance is its conductance at 1 kHz with node B held, less M_B's.
  ac lin 1 1k 1k
  let ra = 1/(real(1/v(xdut.xcore.a)) - $gmb_held*1e-6 - $gdsb_held)
  let rdown = 1e-6*(ra + (1 + $gmb_held*1e-6*ra)/$gdsb_held)
  let ra_k = 1e-3*ra
  echo "node_a_resistance_kohm_$tag = $&ra_k"
  echo "node_b_down_mohm_$tag = $&rdown"

  * resistance looking up from node B, with node A and the mirror node held
  alter @iprobe[acmag] = 0
  alter @iprobeb[acmag] = 1
  alter choldb = 1e-18
  alter cholda = 1
  alter choldm = 1
  ac lin 1 1k 1k
  let rup = 1e-6/(real(1/v(xdut.b)) - $gdsb_held)
  echo "node_b_up_mohm_$tag = $&rup"

  * node B in all, with only vout and the cascode gates held
  alter cholda = 1e-18
  alter choldm = 1e-18
  ac lin 1 1k 1k
  let rb = 1e-6/real(1/v(xdut.b))
  echo "node_b_mohm_$tag = $&rb"
  alter @iprobeb[acmag] = 0
  alter choldb = 1

  * mirror pole, conductance at 1 kHz over capacitance at 100 MHz
  alter @iprobem[acmag] = 1
  ac lin 1 1k 1k
  let gm_node = real(1/v(xdut.xcore.xstage1.m))
  set gm_held = $&gm_node
  ac lin 1 100meg 100meg
  let cm = imag(1/v(xdut.xcore.xstage1.m))/(2*pi*1e8)
  let cm_pf = 1e12*cm
  let mirror_pole = 1e-6*$gm_held/(2*pi*cm)
  let mirror_pole_gbw = mirror_pole/$gbw_held
  echo "mirror_cap_pf_$tag = $&cm_pf"
  echo "mirror_pole_mhz_$tag = $&mirror_pole"
  echo "mirror_pole_gbw_$tag = $&mirror_pole_gbw"
  alter @iprobem[acmag] = 0

  * cascode source poles, with the mirror node held for the diode side
  alter choldm = 1
  alter @iprobecm[acmag] = 1
  ac lin 1 1k 1k
  let g_cm = real(1/v(xdut.xcore.xstage1.cm))
  set g_held = $&g_cm
  ac lin 1 100meg 100meg
  let c_cm = imag(1/v(xdut.xcore.xstage1.cm))/(2*pi*1e8)
  let pole_cm = 1e-6*$g_held/(2*pi*c_cm)/$gbw_held
  echo "diode_cascode_source_pole_gbw_$tag = $&pole_cm"
  alter @iprobecm[acmag] = 0
  alter choldm = 1e-18
  alter @iprobecb[acmag] = 1
  ac lin 1 1k 1k
  let g_cb = real(1/v(xdut.xcore.xstage1.cb))
  set g_held = $&g_cb
  ac lin 1 100meg 100meg
  let c_cb = imag(1/v(xdut.xcore.xstage1.cb))/(2*pi*1e8)
  let pole_cb = 1e-6*$g_held/(2*pi*c_cb)/$gbw_held
  echo "output_cascode_source_pole_gbw_$tag = $&pole_cb"
  alter @iprobecb[acmag] = 0
  alter @iprobe[acmag] = 1
end
.endc
.end
