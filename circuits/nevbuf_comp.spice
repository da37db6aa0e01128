* nevbuf compensation capacitor

.subckt nevbuf_comp vout a

* C_C, five 0.44 pF MIM units with the bottom plate (c1) on vout
* 2.2 pF puts GBW = g_mi / C_C near 16 MHz at tt and keeps the gain margin above 10 dB at the
* crossings of ff with -40 C and of ss with low res and cap
xcc1 a vout sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xcc2 a vout sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xcc3 a vout sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xcc4 a vout sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7
xcc5 a vout sky130_fd_pr__cap_mim_m3_1 w=14.7 l=14.7

.ends nevbuf_comp
