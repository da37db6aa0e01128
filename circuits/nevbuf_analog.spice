* nevbuf analog macro

.subckt nevbuf_analog vdd vss vin fb vout en range ready vdd_seq rst_n unclamp_raw ready_raw
xbias vdd vss en range vbp vbn vbnc vbpc vbo range_n bias_ok nevbuf_bias
xcore vdd vss vin fb vout vbp vbn vbnc vbpc vbo b range range_n nevbuf_core
xpdsw vdd vss en bias_ok vbn vout b vdd_seq rst_n unclamp_raw ready_raw ready nevbuf_pdsw

* estimated straps between the drawn leaves
* About 0.2 fF/um of metal 2 over the length from a port of one leaf to the port of the next, in
* the planned floorplan: the bias west of the core with their bottom edges aligned, the switches
* under the core with their west edges aligned, and the sequencer east of the switches. The
* routes inside the bias, the core and the switches are in their extractions. vout runs from the
* core to the macro's east edge, fb from the core's fb to its vout riser, and vin from the
* macro's north edge.
cwvout vout vss 15f $ 72 um
cwfb fb vss 14f $ 70 um
cwvin vin vss 13f $ 66 um
cwb b vss 15f $ 74 um, up from the switches to node B
cwvbp vbp vss 15f $ 76 um
cwvbn vbn vss 30f $ 120 um to the core, 32 um on to the switches
cwvbnc vbnc vss 28f $ 141 um
cwvbpc vbpc vss 22f $ 109 um
cwvbo vbo vss 19f $ 95 um
cwok bias_ok vss 5f $ 23 um
cwrange range vss 30f $ 136 um and the pin's run
cwrange_n range_n vss 15f $ 75 um
.ends nevbuf_analog
