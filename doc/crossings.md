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

The figures below come from one run of `make crossings` on the circuits of the README's results table, which took 37 minutes on 8 cores beside other runs. The startup, loopgain and settle benches simulate the extracted core with the bias and switches as schematic. The stage1_op bench reads device parameters, which the extraction renumbers, so it runs with `--schematic`, and the pdsw and seq_cells benches contain no part of the core. Every locked row that these benches feed held at every crossing. The stretch row dc_gain was missed at ff, 1.62 V and 85 C (72.7 dB), so the target exits with an error, and it held at the others.

| Figure | ss, 85 C | ff, 1.62 V, 85 C | ff, -40 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|---|
| settle, slower edge (ns) | 103.7 | 62.5 | 86.5 | 88.6 | 105.5 |
| settle, 40 mismatch seeds, slowest (ns) | 115.5 | 68.3 | 93.5 | 101.9 | 117.3 |
| loop gain UGB, 10 pF (MHz) | 11.8 | 19.3 | 22.0 | 21.2 | 11.3 |
| phase margin, worst of 2 and 20 pF (deg) | 75.8 | 68.3 | 66.6 | 64.5 | 77.2 |
| gain margin, worst of 2 and 20 pF (dB) | 13.2 | 12.7 | 10.4 | 10.5 | 13.8 |
| DC gain, worst (dB) | 79.4 | 72.7 | 80.5 | 80.2 | 77.4 |
| bias start-up to within 10% (us) | 0.179 | 0.263 | 0.237 | 0.211 | 0.230 |
| stage 1 g_mB / g_mi, vin = 0.15 V (schematic) | 5.88 | 6.03 | 5.39 | 5.25 | 6.31 |
| stage 1 node A pole, vin = 0.15 V (schematic, GBW) | 25.3 | 21.7 | 18.4 | 15.8 | 29.9 |
| stage 1 mirror pole, vin = 0.15 V (schematic, GBW) | 4.53 | 3.69 | 3.62 | 3.14 | 5.13 |
| stage 1 sink margin (schematic, V) | 0.194 | 0.200 | 0.162 | 0.146 | 0.213 |
| stage 1 pair margin at vin = 0.15 V (schematic, V) | 0.219 | 0.099 | 0.523 | 0.659 | 0.082 |
| M_B margin at vin = 0.65 V (schematic, V) | 0.246 | 0.235 | 0.544 | 0.147 | 0.646 |
| vbpc sink margin (schematic, V) | 0.046 | 0.015 | 0.368 | 0.026 | 0.390 |
| node B in all at vin = 0.15 V (schematic, MOhm) | 3.50 | 1.44 | 2.17 | 2.03 | 3.03 |
| output sink margin at vout = 0.15 V (schematic, V) | 0.086 | 0.082 | 0.109 | 0.108 | 0.086 |
| switches: rst_n hold after bias_ok falls (ns) | 1637 | 884 | 980 | 1447 | 1225 |
| switches: clamp, release low to vout under 1 mV (ns) | 25.2 | 23.3 | 11.3 | 15.3 | 18.7 |
| switches: bench misses (failures) | 0 | 0 | 0 | 0 | 0 |
| sequencer: cycles to release and ready, N = 1, 4, 16 | 3, 6, 18 and 9, 12, 24 | same | same | same | same |

The gain margin is smallest at ff and -40 C, 10.4 dB, and with ss transistors and low res and cap, 10.5 dB. With C_C at 2.0 pF these two crossings gave 9.8 and 9.9 dB, below the 10 dB row, so C_C was raised to 2.2 pF (see the design failure notes), and the ff -40 C case is kept as the own row gain_margin_ff_cold, which CI runs. At both crossings the low R_b raises the constant-gm bias, so g_mi is high while C_C sits at its low corner, and the node A pole falls to 15.8 to 18.4 GBW on the schematic, short of the plan's 20 GBW budget at ff_hot.

At ff with 1.62 V and 85 C, the input pair is 0.10 V from triode at vin = 0.15 V, node B sees only 1.44 MOhm, and the DC gain falls to 72.7 dB. The vbpc sink there is 15 mV above V_DS,sat, in weak inversion, and 26 mV with ss transistors and low res and cap, so the mirror cascodes' bias has little headroom at low supply. No locked row misses at these crossings.

## Settling at ss_cold on the extracted core

The settle run at ss_cold of `signoff run signoff/nevbuf.toml` was repeated outside sign-off with vout, node A, node B, the cascode gate line vbnc, vbp and vbn written out, on the core before its mirror was cascoded and C_C raised to 2.2 pF. Times are from the input edge. This analysis was not repeated on the present core, which settles in 120.6 ns rising and 120.3 ns falling at ss_cold (sign-off run, extracted).

The rising step settles in 108.0 ns. The first stage slews, with the tail current charging C_C, at 6.3 V/us, and vout is within 10% of its final value at 67 ns. Linear settling then takes it from 15 mV short at 80 ns to within the 0.5 mV band at 108 ns. The step also lifts vbp by up to 0.9 mV, so the replica current falls and vbnc dips by up to 3.9 mV at 80 to 90 ns. The bias loop clears this in about 300 ns, and it leaves at most +0.24 mV on vout, inside the band.

The falling step settles in 97.4 ns. The driver is cut off, node B rises by 0.77 V, and the class-A sink discharges the load and C_C at 8.6 V/us until about 55 ns. Node B then returns within 10 ns, and vout undershoots by 38 mV at 65 ns. Linear settling brings it from 5.3 mV short at 80 ns into the band at 97 ns. The fall is therefore set by the sink's slew and the driver's recovery from cut-off, and the rise by the first stage's slew. The vbnc disturbance on the fall stays within +1.7 mV and its effect on vout within 0.1 mV.

## Range 1 at the crossings

The loop gain of range 1 was run at the same crossings on the core with the second sink segment and the switched C_C unit, with `make crossings CROSSING_BENCHES=loopgain` (extracted core). Every row of the loopgain bench runs there, so range 0's figures come from the same run. Every range 1 row held at every crossing.

| Figure | ss, 85 C | ff, 1.62 V, 85 C | ff, -40 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|---|
| ugb with the 50 pF pin (MHz) | 10.45 | 16.87 | 19.66 | 18.45 | 10.05 |
| phase margin, 20 pF (deg) | 80.6 | 75.0 | 74.5 | 72.5 | 81.6 |
| phase margin, 50 pF pin (deg) | 76.3 | 68.2 | 67.1 | 63.3 | 78.0 |
| gain margin, 20 pF (dB) | 15.5 | 15.7 | 13.4 | 13.3 | 16.2 |
| gain margin, 50 pF pin (dB) | 13.1 | 12.6 | 10.25 | 10.66 | 13.3 |
| range 0 with the 50 pF pin, phase margin, least over every crossing (deg) | 62.3 | 55.0 | 51.7 | 48.4 | 56.9 |
| range 0, gain margin, worst of 2 and 20 pF (dB) | 13.1 | 12.6 | 10.31 | 10.43 | 13.7 |

The ugb with the pin is lowest with ff transistors and res and cap high, 10.05 MHz against the 10 MHz row, where the high R_b lowers the bias current and C_C is at its high corner. The switched unit cannot grow without taking that crossing below 10 MHz. The gain margin with the pin is lowest at ff with -40 C, 10.25 dB, which the own row gain_margin_pin_range1_ff_cold holds in CI. The dc_gain stretch row misses at ff, 1.62 V and 85 C again (72.7 dB), as before range 1 was added, so the target still exits with an error.
