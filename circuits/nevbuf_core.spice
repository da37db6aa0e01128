* nevbuf amplifier core

.subckt nevbuf_core vdd vss vin fb vout vbp vbn vbnc vbpc vbo b
xstage1 vdd vss vin fb vbp vbn vbnc vbpc a b nevbuf_stage1
xcomp vout a nevbuf_comp
xoutput vdd vss b vbo vout nevbuf_output
.ends nevbuf_core
