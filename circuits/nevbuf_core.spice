* nevbuf amplifier core

.subckt nevbuf_core vdd vss vin fb vout vbp vbn vbnc vbpc vbo b range range_n
xstage1 vdd vss vin fb vbp vbn vbnc vbpc a b nevbuf_stage1
xcomp vss vout a range range_n nevbuf_comp
xoutput vdd vss b vbo vout range range_n nevbuf_output
.ends nevbuf_core
