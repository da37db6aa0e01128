# Crossing runs

Outside CI, each block's shortest bench was run once at the crossings of the specified ranges that the three sign-off corners leave out, with `make crossings`. The target calls `signoff sim benches/crossings.toml BENCH --corner CORNER [--at SETTING]` for each bench and crossing, and writes build/crossings.log. benches/crossings.toml includes the sign-off configuration and adds the two corners that pair each passive corner with the opposite transistor corner.

| Crossing | How it is set |
|---|---|
| ss at 85 C | ss_cold with temp = 85 (ss, 1.62 V, res and cap high) |
| ff at 1.62 V and 85 C | ff_hot with vdd = 1.62 (res and cap low) |
| ff at -40 C | ff_hot with temp = -40 (1.98 V, res and cap low) |
| ss, res and cap low | ss_cold_rc_low (ss, 1.62 V, -40 C) |
| ff, res and cap high | ff_hot_rc_high (ff, 1.98 V, 85 C) |

## Results on the extracted core

The figures below come from one run of `make crossings` on the circuits of the results table in the README, which took 33 minutes on 8 cores. The startup, loopgain and settle benches simulate the extracted core with the bias and switches as schematic. The stage1_op bench reads device parameters, which the extraction renumbers, so it runs with `--schematic`, and the pdsw and seq_cells benches contain no part of the core. Every locked row that these benches feed held at every crossing. The stretch row dc_gain was missed there as at the corners.

| Figure | ss, 85 C | ff, 1.62 V, 85 C | ff, -40 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|---|
| settle, slower edge (ns) | 91.9 | 52.9 | 79.6 | 81.8 | 92.7 |
| settle, 40 mismatch seeds, slowest (ns) | 101.1 | 61.1 | 92.4 | 95.1 | 102.0 |
| loop gain UGB, 10 pF (MHz) | 12.8 | 20.7 | 23.7 | 23.1 | 12.2 |
| phase margin, worst of 2 and 20 pF (deg) | 71.9 | 63.4 | 61.4 | 59.8 | 73.3 |
| gain margin, worst of 2 and 20 pF (dB) | 14.4 | 13.4 | 11.7 | 11.0 | 15.3 |
| DC gain, worst (dB) | 62.2 | 58.6 | 65.0 | 66.5 | 60.0 |
| bias start-up to within 10% (us) | 0.418 | 0.338 | 0.292 | 0.335 | 0.402 |
| stage 1 g_mB / g_mi, lower end (schematic) | 6.04 | 6.29 | 5.65 | 5.48 | 6.48 |
| stage 1 node A pole, lower end (schematic, MHz) | 337 | 499 | 461 | 377 | 393 |
| stage 1 mirror pole, lower end (schematic, MHz) | 53 | 73 | 77 | 72 | 55 |
| stage 1 sink margin (schematic, V) | 0.146 | 0.150 | 0.126 | 0.110 | 0.165 |
| stage 1 pair margin at vin = 0.15 V (schematic, V) | 0.263 | 0.141 | 0.553 | 0.692 | 0.122 |
| output sink margin at vout = 0.15 V (schematic, V) | 0.076 | 0.071 | 0.103 | 0.101 | 0.078 |
| switches: rst_n hold after bias_ok falls (ns) | 1637 | 884 | 980 | 1447 | 1225 |
| switches: bench misses (failures) | 0 | 0 | 0 | 0 | 0 |
| sequencer: cycles to release and ready, N = 1, 4, 16 | 3, 6, 18 and 9, 12, 24 | same | same | same | same |

The gain margin is smallest with ss transistors and low res and cap, 11.0 dB against the 10 dB row, and next smallest at ff and -40 C, 11.7 dB. On the schematic the same two crossings gave 11.6 and 12.2 dB. There the low R_b raises the constant-gm bias, so g_mi reaches 296 uS while C_C sits at its low corner, and the node A pole is only 13 GBW on the schematic, short of the plan's 20 GBW budget. The layout adds 28 fF of routes to node A, and Magic finds about 90 fF between the MIM plates, which adds to C_C rather than to node A's capacitance to ground. The phase margin at the same crossing fell from 62.0 to 59.8 degrees. The README gives the wiring of each sensitive net.

## Settling at ss_cold on the extracted core

The settle run at ss_cold of `signoff run signoff/nevbuf.toml` was repeated outside sign-off with vout, node A, node B, the cascode gate line vbnc, vbp and vbn written out. Times are from the input edge.

The rising step settles in 108.0 ns. The first stage slews, with the tail current charging C_C, at 6.3 V/us, and vout is within 10% of its final value at 67 ns. Linear settling then takes it from 15 mV short at 80 ns to within the 0.5 mV band at 108 ns. The step also lifts vbp by up to 0.9 mV, so the replica current falls and vbnc dips by up to 3.9 mV at 80 to 90 ns. The bias loop clears this in about 300 ns, and it leaves at most +0.24 mV on vout, inside the band.

The falling step settles in 97.4 ns. The driver is cut off, node B rises by 0.77 V, and the class-A sink discharges the load and C_C at 8.6 V/us until about 55 ns. Node B then returns within 10 ns, and vout undershoots by 38 mV at 65 ns. Linear settling brings it from 5.3 mV short at 80 ns into the band at 97 ns. The fall is therefore set by the sink's slew and the driver's recovery from cut-off, and the rise by the first stage's slew. The vbnc disturbance on the fall stays within +1.7 mV and its effect on vout within 0.1 mV.
