* nevbuf analog macro

.subckt nevbuf_analog vdd vss vin fb vout en range ready vdd_seq rst_n unclamp_raw ready_raw
xbias vdd vss en range vbp vbn vbnc vbpc vbo range_n bias_ok nevbuf_bias
xcore vdd vss vin fb vout vbp vbn vbnc vbpc vbo b range range_n nevbuf_core
xpdsw vdd vss en bias_ok vbn vout b vdd_seq rst_n unclamp_raw ready_raw ready nevbuf_pdsw

* estimated wire loads between the blocks
* About 0.2 fF/um of metal 2, from the core's edge to the bias, the switches and the pins. The
* routes inside the core are in its extraction.
cwvout vout vss 20f
cwfb fb vss 30f
cwvin vin vss 20f
cwb b vss 10f
cwvbp vbp vss 20f
cwvbn vbn vss 20f
cwvbnc vbnc vss 10f
cwvbpc vbpc vss 10f
cwvbo vbo vss 10f
cwok bias_ok vss 10f
cwrange range vss 20f
cwrange_n range_n vss 10f
.ends nevbuf_analog
