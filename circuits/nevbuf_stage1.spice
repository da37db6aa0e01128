* nevbuf folded-cascode first stage

.subckt nevbuf_stage1 vdd vss vin fb vbp vbn vbnc vbpc a b

* tail
* seven 4.5 uA bias units, 31.5 uA; L = 1 and W/L = 56 keep V_SD,sat near 0.1 V at ss_cold
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=56 l=1 nf=7 ad=9.28 as=9.28 pd=2.32 ps=2.32

* input pair, n-well tied to the tail
* L = 0.15 for |V_GS| of 0.71 V at ss_cold, W = 500 for 1 mV of offset sigma
* 48 fingers of 10.42 um, so each common-centroid quarter of 12 starts and ends on the tail
xin a vin tail tail sky130_fd_pr__pfet_01v8 w=500.16 l=0.15 nf=48 ad=72.5 as=75.52 pd=13.92 ps=35.33
xfb a2 fb tail tail sky130_fd_pr__pfet_01v8 w=500.16 l=0.15 nf=48 ad=72.5 as=75.52 pd=13.92 ps=35.33

* folding sinks
* sixteen NMOS units, 72 uA, on the two-unit diode; W/L = 56 for V_DS,sat of 0.14 V at ff_hot,
* 900 um2 for 0.7 mV of offset
xsink a vbn vss vss sky130_fd_pr__nfet_01v8 w=224 l=4 nf=16 ad=32.48 as=36.54 pd=4.64 ps=33.22
xsink2 a2 vbn vss vss sky130_fd_pr__nfet_01v8 w=224 l=4 nf=16 ad=32.48 as=36.54 pd=4.64 ps=33.22

* cascodes, M_B on the output side
* L = 0.55 for 4 MOhm looking down into node B at ff_hot; eleven 8 um fingers keep g_mB at six
* times g_mi there while the node A pole stays above 20 GBW
xmb b vbnc a vss sky130_fd_pr__nfet_01v8 w=88 l=0.55 nf=11 ad=13.92 as=13.92 pd=11.48 ps=11.48
xmb2 m vbnc a2 vss sky130_fd_pr__nfet_01v8 w=88 l=0.55 nf=11 ad=13.92 as=13.92 pd=11.48 ps=11.48

* mirror cascodes, gates on vbpc
* L = 0.5 for 4 MOhm and more looking up; 12 um fingers keep their source poles above 30 GBW,
* and the drains take the four inner stripes to keep node B light
xmc m vbpc cm vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=8 ad=13.92 as=17.4 pd=2.32 ps=26.9
xmc2 b vbpc cb vdd sky130_fd_pr__pfet_01v8 w=96 l=0.5 nf=8 ad=13.92 as=17.4 pd=2.32 ps=26.9

* degenerated mirror, gates on the diode side's cascode drain
* L = 0.5 keeps node m above 0.3 V at ss_cold, where an L = 1 mirror needs 1.28 V of V_SG
xmir cm m sm vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=6.96 ps=27.54
xmir2 cb m sb vdd sky130_fd_pr__pfet_01v8 w=240 l=0.5 nf=24 ad=34.8 as=37.7 pd=6.96 ps=27.54
* 2.7 kOhm, 0.15 V at 56 uA; 5.73 um wide for 0.13% matching, as the kit's fixed-width device
xrm vdd sm vdd sky130_fd_pr__res_high_po_5p73 l=46
xrm2 vdd sb vdd sky130_fd_pr__res_high_po_5p73 l=46

.ends nevbuf_stage1
