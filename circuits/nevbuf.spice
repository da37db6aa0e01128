* nevbuf macro with its sequencer

.subckt nevbuf vdd vss vin vout en clk count0 count1 count2 count3 range ready
xanalog vdd vss vin vout vout en range ready vdd_seq rst_n unclamp_raw ready_raw nevbuf_analog
xseq clk rst_n count0 count1 count2 count3 unclamp_raw ready_raw vdd_seq vss nevbuf_seq
.ends nevbuf
