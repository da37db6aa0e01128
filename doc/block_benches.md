# Block bench records

The block benches under benches/blocks/ hold no locked rows. They are run with `signoff sim signoff/nevbuf.toml BENCH --corner CORNER` and their figures are recorded here. The bias and switch figures come from the configurations of those drawn cells and are extracted. The stage-1 figures come from `signoff sim signoff/nevbuf.toml stage1_op --schematic` on the circuits of the README's results table, since the bench reads device parameters that the extracted core renumbers.

## First stage (stage1_op)

The bench biases the whole analog macro as a unity-gain buffer and reads stage 1 at both ends of the input range. The node A pole is g_mB / C_A, where C_A is taken from the node's admittance at 100 MHz with vout, node B and the cascode gates held at AC ground, less C_C. The mirror node and the two cascode sources are probed the same way, one at a time, each pole as the node's conductance at 1 kHz over its capacitance at 100 MHz. Node B's resistance looking down is M_B's drain resistance over node A, R_A + r_o (1 + g_mB R_A), with R_A node A's own resistance at 1 kHz less M_B's conductance. Looking up, it is read from node B's admittance with node A and the mirror node held, less M_B's g_ds. Node B in all is read with only vout and the cascode gates held, so it includes the path by which M_B's current change returns through the input pair's drain conductance and the mirror. Margins are V_DS - V_DS,sat. GBW is g_mi / C_C.

| Figure | ss_cold, vin = 0.65 V | ff_hot, vin = 0.15 V | tt, vin = 0.15 V |
|---|---|---|---|
| g_mi (uS) | 199 | 269 | 228 |
| g_mB, g_m + g_mb (uS) | 1137 | 1623 | 1356 |
| g_mB / g_mi | 5.72 | 6.03 | 5.94 |
| GBW (MHz) | 12.7 | 22.1 | 16.5 |
| pair \|V_GS\| (V) | 0.713 | 0.349 | 0.537 |
| tail margin (V) | 0.162 | 1.320 | 0.985 |
| node A (V) | 0.214 | 0.355 | 0.283 |
| node B (V) | 0.453 | 1.044 | 0.767 |
| mirror node (V) | 0.372 | 0.873 | 0.635 |
| vbpc (V) | 0.137 | 0.452 | 0.305 |
| sink margin (V) | 0.142 | 0.216 | 0.179 |
| M_B margin (V) | 0.191 | 0.602 | 0.417 |
| pair margin (V) | 1.112 | 0.087 | 0.357 |
| mirror margin (V) | 0.101 | 0.192 | 0.147 |
| output cascode margin (V) | 0.817 | 0.336 | 0.558 |
| diode side's cascode margin (V) | 0.897 | 0.505 | 0.689 |
| vbpc sink margin (V) | 0.066 | 0.312 | 0.201 |
| output sink margin at vout = vin (V) | 0.611 | 0.081 | 0.096 |
| node A's own resistance (kOhm) | 65.3 | 28.8 | 47.7 |
| node B looking down (MOhm) | 5.76 | 4.23 | 6.20 |
| node B looking up (MOhm) | 73.8 | 59.0 | 93.7 |
| node B in all (MOhm) | 3.26 | 2.10 | 3.25 |
| C_A (pF) | 0.63 | 0.53 | 0.57 |
| node A pole (GBW) | 22.6 | 22.2 | 23.2 |
| mirror pole (GBW) | 4.64 | 3.80 | 4.28 |
| diode side's cascode source pole (GBW) | 40.0 | 35.1 | 38.0 |
| output cascode source pole (GBW) | 39.4 | 33.9 | 37.1 |

These figures come from `signoff sim signoff/nevbuf.toml stage1_op --corner CORNER --schematic` on the circuits of the README's results table. At ff_hot and vin = 0.15 V, where the budget is set, node B sees 4.2 MOhm looking down and 59 MOhm looking up, g_mB / g_mi is 6.03, the node A pole lies at 22.2 GBW, the mirror pole at 3.80 GBW and the cascode sources above 33 GBW, so every budget of the plan holds there. At ss_cold g_mB / g_mi falls to 5.5 to 5.7, below the ratio that the plan sets at ff_hot, while the node A pole stays above 21 GBW. C_C is 2.2 pF, raised from 2.0 pF after the crossing runs (see the design failure notes). Node B in all is about half of the down side alone, because a change of node B's voltage moves M_B's current, and part of that current flows through the input pair's drain conductance to node A' and returns onto node B through the mirror. At ss_cold with vin = 0.65 V node B sits at 0.45 V, and the output cascode still has 0.82 V of margin, while vbpc at 0.137 V leaves its own sink 66 mV above V_DS,sat, in weak inversion where 4 kT/q is 80 mV. The sinks' intrinsic drain capacitance dominates C_A and grows steeply as their V_DS approaches V_DS,sat, which is why node A sits 0.14 to 0.22 V above the sinks' saturation. Below about 40 MHz the node's admittance is not that of a plain capacitance, so C_A is read at 100 MHz, close to the pole itself.

## First stage in range 1

In range 1 the second output sink segment doubles the driver's current and lowers node B, and the switched unit adds 0.3 pF to C_C. Stage 1's devices are unchanged, so g_mi and g_mB stay as in range 0 while GBW falls by the unit's share of C_C. The bench takes range as a parameter (`--at range=0,1`), and its switch figures read the unit's switch at its operating point, so they mean something in range 1 only. The figures come from `signoff sim signoff/nevbuf.toml stage1_op --corner CORNER --schematic --at range=0,1`.

| Figure | ss_cold, vin = 0.65 V | ff_hot, vin = 0.15 V | tt, vin = 0.15 V |
|---|---|---|---|
| g_mB / g_mi | 5.71 | 6.03 | 5.94 |
| GBW (MHz) | 11.2 | 19.5 | 14.5 |
| node B (V) | 0.384 | 0.937 | 0.681 |
| mirror node (V) | 0.372 | 0.873 | 0.635 |
| M_B margin (V) | 0.122 | 0.496 | 0.332 |
| node B looking down (MOhm) | 4.09 | 3.88 | 5.53 |
| node B looking up (MOhm) | 56.8 | 84.8 | 122 |
| node A pole (GBW) | 25.5 | 25.0 | 26.1 |
| mirror pole (GBW) | 5.26 | 4.31 | 4.85 |
| C_C switch on-resistance (kOhm) | 0.407 | 0.383 | 0.401 |
| switched unit's zero (GBW) | 104.5 | 82.2 | 92.6 |

The unit's zero, 1 / (2 pi R_on C_unit), lies 82 to 105 GBW out, so the switch adds no phase near the crossover. The larger driver current lowers node B by 69 mV at ss_cold and 106 mV at ff_hot, closer to the mirror node, which is why range 1 has less offset with no mismatch than range 0. At ss_cold with vin = 0.65 V, M_B keeps 0.122 V of margin, the least of range 1. Node B's resistance looking down falls to 3.9 to 4.1 MOhm, where range 0 has 4.2 to 5.8 MOhm.

The switch's drain is the only part of the unit on node A in range 0. It adds 2.0 fF at ss_cold and 1.7 fF at ff_hot to C_A on the schematic (C_A of 0.6321 against 0.6302 pF, and 0.5014 against 0.4997 pF, with the core before range 1 was added, both at vin = 0.65 V). The wiring that the layout adds is in `make nets`.

## Bias start-up (bias_startup)

The bench drives the bias alone from an enable step, with capacitors in place of the core's gate loads on the bias lines (vbn 10.1 pF, vbo 1.68 pF in range 0 and 3.91 pF in range 1, and 0.16 to 0.32 pF on the others). Those values are the small-signal capacitance that the extracted core puts on each line at its operating point at tt, with about 0.2 fF/um of strap added. It prints bias_ok's delay from en, which is the own row bias_start of the bias's configuration (at most 500 ns, the share of the wake budget that the bias has), and the time after which each line stays within 2% of its level at 3 us. The figures come from `signoff run signoff/nevbuf_bias.toml` of this revision, on the bias's extraction.

| Figure | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|
| bias_ok after en, range 0 (ns) | 105.5 | 125.9 | 88.7 | 500 |
| bias_ok after en, range 1 (ns) | 105.3 | 125.7 | 88.6 | 500 |
| vbp within 2% (ns) | 106.8 | 259.2 | 82.9 | |
| vbn within 2% (ns) | 149.2 | 204.2 | 124.4 | |
| vbnc within 2% (ns) | 234.2 | 418.2 | 241.4 | |
| vbpc within 2% (ns) | 350.2 | 700.2 | 186.4 | |
| vbo within 2%, range 0 (ns) | 121.2 | 128.7 | 100.4 | |
| bias supply current, range 0 (uA) | 74.9 | 51.8 | 105.5 | |
| bias supply current, range 1 (uA) | 83.7 | 57.9 | 118.0 | |

vbnc ramps up on purpose after bias_ok, as the wake-up needs. vbpc sits near 0.14 V at ss_cold, so its 2% band is under 3 mV wide and it enters it last.

## Power-down switches (pdsw)

The bench drives the block alone, with vbn from a diode-connected device, 60 uA pulling node B down, 20 pF on vout and a charge-pulse load on vdd_seq. It counts its own misses in `failures`. The extracted figures come from `signoff run signoff/nevbuf_pdsw.toml` of this revision, whose own row pdsw_rst_n_rise (at most 50 ns) is the first line, and the schematic column from `signoff sim signoff/nevbuf.toml pdsw --corner tt --schematic`. The clamp is 16/0.5 um, about 130 Ohm. The hold node carries 36.8 fF of wiring beside its 64 fF capacitor in the drawn cell, so a bias_ok dip is held about half as long again as in the schematic.

| Figure | Schematic, tt | tt | ss_cold | ff_hot | Bench limit |
|---|---|---|---|---|---|
| rst_n rise after bias_ok (ns) | 4.36 | 8.26 | 11.37 | 6.46 | 50 |
| rst_n fall after en (ns) | 1.1 | 1.6 | 2.4 | 1.3 | 5 |
| rst_n fall after bias_ok is held low (ns) | 1292 | 1915 | 2623 | 1512 | at least 700 |
| rst_n minimum during a 200 ns bias_ok dip (V) | 1.800 | 1.775 | 1.594 | 1.956 | 0.9 vdd |
| rst_n fall with the bias dead (us) | 25.2 | 31.1 | 50.7 | 20.9 | 80 |
| clamp, release low to vout under 1 mV (ns) | 17.3 | 18.2 | 16.9 | 19.3 | 1000 |
| node B below vdd while clamped (mV) | 24.2 | 26.0 | 33.7 | 21.9 | 50 |
| capacitance on vout (fF) | 11.8 | 14.6 | 15.2 | 14.0 | |
| capacitance on node B (fF) | 4.75 | 6.64 | 6.73 | 6.48 | |
| vdd_seq droop (%) | 2.98 | 2.92 | 3.48 | 2.59 | 5 |
| disabled supply current (nA) | 0.095 | 0.173 | 0.159 | 0.255 | 10 |
| failures | 0 | 0 | 0 | 0 | 0 |

## Sequencer cells (seq_cells)

The bench runs the synthesised sequencer at transistor level on 1.8 V with a 16 MHz clock through 1 kOhm, and counts clock cycles from rst_n's rise.

| Figure | N = 1 | N = 4 | N = 16 (count = 0) |
|---|---|---|---|
| cycles to release | 3 | 6 | 18 |
| cycles to ready | 9 | 12 | 24 |

The sequencer draws 1.97 uA with the clock running in reset and 0.11 uA with ready high and its clock gated (tt).
