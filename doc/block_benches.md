# Block bench records

The block benches under benches/blocks/ hold no locked rows. They are run with `signoff sim signoff/nevbuf.toml BENCH --corner CORNER` and their figures are recorded here. Every figure is from the schematic. The stage-1 figures come from `signoff sim signoff/nevbuf.toml stage1_op --schematic` on the circuits of the README's results table, since the bench reads device parameters that the extracted core renumbers.

## First stage (stage1_op)

The bench biases the whole analog macro as a unity-gain buffer and reads stage 1 at both ends of the input range. The node A pole is g_mB / C_A, where C_A is taken from the node's admittance at 100 MHz with vout, node B and the cascode gate held at AC ground, less C_C. The mirror node is probed the same way, one probe at a time. Margins are V_DS - V_DS,sat.

| Figure | ss_cold, vin = 0.65 V | ff_hot, vin = 0.15 V | tt, vin = 0.15 V |
|---|---|---|---|
| g_mi (uS) | 200 | 273 | 230 |
| g_mB, g_m + g_mb (uS) | 1185 | 1710 | 1420 |
| g_mB / g_mi | 5.93 | 6.28 | 6.17 |
| pair \|V_GS\| (V) | 0.710 | 0.340 | 0.533 |
| tail V_SD (V) | 0.260 | 1.490 | 1.117 |
| tail margin (V) | 0.164 | 1.328 | 0.990 |
| node A (V) | 0.179 | 0.305 | 0.241 |
| sink margin (V) | 0.108 | 0.165 | 0.137 |
| cascode margin (V) | 0.268 | 0.741 | 0.522 |
| pair margin (V) | 1.144 | 0.130 | 0.395 |
| output sink margin at vout = vin (V) | 0.605 | 0.070 | 0.088 |
| C_A (pF) | 0.67 | 0.50 | 0.57 |
| node A pole (MHz) | 281 | 547 | 399 |
| mirror node capacitance (pF) | 0.60 | 0.55 | 0.58 |
| mirror pole (MHz) | 54 | 75 | 63 |

GBW = g_mi / C_C is 24.6 MHz at ff_hot (C_C at its low corner, 1.76 pF, on the schematic), so the node A pole lies at 22 GBW there and meets the plan's budget of at least 20 GBW. At tt it is 22 GBW and at ss_cold 20 GBW. The mirror pole, the mirror node's conductance at 1 kHz over its capacitance at 100 MHz, lies at 3.0 GBW at ff_hot, 3.5 GBW at tt and 3.9 GBW at ss_cold, just at the plan's budget of 3 GBW. The sinks' intrinsic drain capacitance dominates C_A and grows steeply as their V_DS approaches V_DS,sat, which is why node A sits 0.1 to 0.17 V above the sinks' saturation. Below about 40 MHz the node's admittance is not that of a plain capacitance (at the first cut it read 4.5 pF at 1 MHz and a flat 0.8 pF above 40 MHz), so C_A is read at 100 MHz, close to the pole itself.

## Power-down switches (pdsw)

The bench drives the block alone, with vbn from a diode-connected device, 60 uA pulling node B down, 20 pF on vout and a charge-pulse load on vdd_seq. It counts its own misses in `failures`.

| Figure | tt | Bench limit |
|---|---|---|
| rst_n rise after bias_ok (ns) | 4.36 | 50 |
| rst_n fall after en (ns) | 1.1 | 5 |
| rst_n fall after bias_ok is held low (ns) | 1292 | at least 700 |
| rst_n minimum during a 200 ns bias_ok dip (V) | 1.800 | 0.9 vdd |
| rst_n fall with the bias dead (us) | 25.2 | 80 |
| clamp, release low to vout under 1 mV (ns) | 149 | 1000 |
| node B below vdd while clamped (mV) | 24.2 | 50 |
| vdd_seq droop (%) | 2.98 | 5 |
| disabled supply current (nA) | 0.095 | 10 |
| failures | 0 | 0 |

## Sequencer cells (seq_cells)

The bench runs the synthesised sequencer at transistor level on 1.8 V with a 16 MHz clock through 1 kOhm, and counts clock cycles from rst_n's rise.

| Figure | N = 1 | N = 4 | N = 16 (count = 0) |
|---|---|---|---|
| cycles to release | 3 | 6 | 18 |
| cycles to ready | 9 | 12 | 24 |

The sequencer draws 1.97 uA with the clock running in reset and 0.11 uA with ready high and its clock gated (tt).
