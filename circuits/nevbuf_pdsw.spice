* nevbuf power-down switches

.subckt nevbuf_pdsw vdd vss en bias_ok vbn vout b vdd_seq rst_n unclamp_raw ready_raw ready

* invert en
Xen_n_dn en_n en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum; L 0.18 leaks a tenth of L 0.15
Xen_n_up en_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ twice the NMOS; L 0.25 puts its off current at the junction floor

* drive the header gate
Xheader_gate_dn header_gate en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so vdd_seq ramps in about 20 ns and the inrush stays near 4 mA
Xheader_gate_up header_gate en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ turns the header off in about 15 ns

* switch vdd_seq
Xheader1 vdd_seq header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ 8 x 40 um with the decap keeps 3 mA edges under 4% droop
Xheader2 vdd_seq header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ L 0.5 leaks at the junction floor
Xheader3 vdd_seq header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as header1
Xheader4 vdd_seq header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as header1
Xheader5 vdd_seq header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as header1
Xheader6 vdd_seq header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as header1
Xheader7 vdd_seq header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as header1
Xheader8 vdd_seq header_gate vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 ad=11.6 as=11.6 pd=80.58 ps=80.58 $ as header1

* decouple vdd_seq
Xdecap1 vdd_seq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF each, 11 pF supplies the clock-edge charge
Xdecap2 vdd_seq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as decap1
Xdecap3 vdd_seq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as decap1
Xdecap4 vdd_seq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as decap1
Xdecap5 vdd_seq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as decap1
Xdecap6 vdd_seq vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ as decap1

* isolate unclamp
* The en device sits in series with the floating input's NMOS, so no crowbar flows while en is low.
Xclamp_on_en clamp_on en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the clamp gate in about 1 ns
Xclamp_on_raw clamp_on unclamp_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as clamp_on_en
Xclamp_on_top clamp_on unclamp_raw clamp_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the minimum
Xclamp_on_bot clamp_stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as clamp_on_top
Xunclamp_dn unclamp clamp_on vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the pull-up gate only
Xunclamp_up unclamp clamp_on vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as unclamp_dn

* clamp vout
Xclamp vout clamp_on vss vss sky130_fd_pr__nfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ about 130 Ohm, so the start-up's charge on node A and vbo leaves under 5 mV; L 0.5 leaks little at 0.65 V

* pull up b
Xpull_up b unclamp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.18 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ holds 60 uA within 31 mV with 5 fF on b; L 0.15 would leak 30 nA into b

* isolate and drive ready
Xready_n_en ready_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the output stage
Xready_n_raw ready_n ready_raw vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as ready_n_en
Xready_n_top ready_n ready_raw ready_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the minimum
Xready_n_bot ready_stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as ready_n_top
Xready_dn ready ready_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.18 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 50 fF through 300 Ohm in under 1 ns
Xready_up ready ready_n vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.25 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches ready_dn

* gate the recharge of the hold node
Xcharge_n_en charge_n en vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one gate
Xcharge_n_ok charge_n bias_ok vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as charge_n_en
Xcharge_n_top charge_n bias_ok charge_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair at twice the minimum
Xcharge_n_bot charge_stack en vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.18 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as charge_n_top

* charge, reset and hold
Xcharge hold charge_n vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.25 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ fills the hold node in a few ns
Xreset hold en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ empties it in a few ns
Xhold_cap hold vss sky130_fd_pr__cap_mim_m3_1 w=5.5 l=5.5 $ 64 fF and about 37 fF of drawn wiring, so the Schmitt gates hold about 1.9 us at tt

* discharge on the bias
Xbias_sink hold vbn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=6 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ W/L 1/67 of the vbn reference, about 85 nA

* discharge without the bias
* A device with its gate at vdd would sink microamps at any practical length, so a sub-uA
* reference, on only while en is high and bias_ok low, is mirrored down 200 to 1.
Xweak_top weak_mid en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long pair sets 0.3 to 0.9 uA
Xweak_bot weak_gate bias_ok weak_mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as weak_top
Xweak_diode weak_gate weak_gate vss vss sky130_fd_pr__nfet_01v8 w=8.4 l=2 ad=2.436 as=2.436 pd=17.38 ps=17.38 $ W/L 200 times that of the sink pair
* Split the sink in two because a single L=20 device stalled the ss transient as hold neared 0 V.
Xweak_sink1 hold weak_gate weak_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ pair acts as L 20, 2 to 7 nA
Xweak_sink2 weak_stack weak_gate vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as weak_sink1

* sense the hold node with hysteresis
Xschmitt_up1 schmitt_p hold vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ L 2 keeps the ramp crowbar under 2 uA
Xschmitt_up2 hold_n hold schmitt_p vdd sky130_fd_pr__pfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as schmitt_up1
Xschmitt_upfb schmitt_p hold_n vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the falling threshold near 0.5 V
Xschmitt_dn1 schmitt_n hold vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as schmitt_up1
Xschmitt_dn2 hold_n hold schmitt_n vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as schmitt_up1
Xschmitt_dnfb schmitt_n hold_n vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ sets the rising threshold near 1 V

* combine with en
Xrst_up1 rst_stack en_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair drives a few cell inputs
Xrst_up2 rst_n hold_n rst_stack vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ as rst_up1
Xrst_dn1 rst_n en_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, rst_n falls within 2 ns of en
Xrst_dn2 rst_n hold_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.18 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as rst_dn1

.ends nevbuf_pdsw
