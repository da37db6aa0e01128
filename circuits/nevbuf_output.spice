* nevbuf class-A output stage

.subckt nevbuf_output vdd vss b vbo vout range range_n

* driver
* L = 0.3 keeps its off leakage low at ff_hot and sets node B near the mirror gate, which
* holds the systematic offset; W for g_mL of 2 mS at 200 uA
xdrv vout b vdd vdd sky130_fd_pr__pfet_01v8 w=80 l=0.3 nf=8 ad=11.6 as=14.5 pd=2.32 ps=22.9

* sink
* thirty 20 um fingers on the 6.75 uA bias diode, 200 uA; W/L = 1200 leaves 80 mV of margin at
* vout = 0.15 V, ff_hot, where the output stage's gain is lowest
xsink vout vbo vss vss sky130_fd_pr__nfet_01v8 w=600 l=0.5 nf=30 ad=87 as=92.8 pd=8.7 ps=49.28

* second sink segment, range 1
* forty more 20 um fingers, 270 uA, so the falling edge into the 50 pF pin settles at ss_cold
* with margin over the 40 mismatch seeds; the driver keeps its size, so node B gains no load
xsink1 vout go vss vss sky130_fd_pr__nfet_01v8 w=800 l=0.5 nf=40 ad=116 as=121.8 pd=11.6 ps=52.18

* segment gate, on vbo in range 1 and at vss in range 0
xgate_on go range vbo vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 0.5 kOhm, a few ns against the segment's 4 pF of gate
xgate_off go range_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ holds a static gate only

.ends nevbuf_output
