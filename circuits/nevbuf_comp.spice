* nevbuf compensation capacitor

.subckt nevbuf_comp vss vout a range range_n

* C_C, five 0.44 pF MIM units with the bottom plate (c1) on vout
* 2.2 pF puts GBW = g_mi / C_C near 16 MHz at tt and keeps the gain margin above 10 dB at the
* crossings of ff with -40 C and of ss with low res and cap
xcc1 a vout sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xcc2 a vout sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xcc3 a vout sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xcc4 a vout sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xcc5 a vout sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7

* switched unit, range 1
* 0.3 pF buys the gain margin with the 50 pF pin at ff and -40 C, and leaves the ugb at ss_cold
* above 10 MHz
xccr ccr vout sky130_fd_pr__cap_mim_m3_1 w=12 l=12
* The switch sits on the node A side, so that only its drain loads node A in range 0.
xccr_on a range ccr vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ under 0.5 kOhm at ss_cold puts the unit's zero above 1 GHz; 2 um keeps its drain on node A near 2 fF
xccr_off ccr range_n vout vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ ties the idle unit's plates together, so it adds nothing to vout in range 0 and its plate never floats

.ends nevbuf_comp
