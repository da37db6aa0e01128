* nevbuf class-A output stage

.subckt nevbuf_output vdd vss b vbo vout

* driver
* L = 0.3 keeps its off leakage low at ff_hot and sets node B near the mirror gate, which
* holds the systematic offset; W for g_mL of 2 mS at 200 uA
xdrv vout b vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9

* sink
* thirty 20 um fingers on the 6.75 uA bias diode, 200 uA; W/L = 1200 leaves 80 mV of margin at
* vout = 0.15 V, ff_hot, where the output stage's gain is lowest
xsink vout vbo vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=30 ad=87 as=92.8 pd=8.7 ps=49.28

.ends nevbuf_output
