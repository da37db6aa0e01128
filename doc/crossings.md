# Crossing runs

Outside CI, each block's shortest bench was run once at the crossings of the specified ranges that the three sign-off corners leave out, with `make crossings`. The target calls `signoff sim benches/crossings.toml BENCH --corner CORNER [--at SETTING]` for each bench and crossing, and writes build/crossings.log. benches/crossings.toml includes the sign-off configuration and adds the two corners that pair each passive corner with the opposite transistor corner.

| Crossing | How it is set |
|---|---|
| ss at 85 C | ss_cold with temp = 85 (ss, 1.62 V, res and cap high) |
| ff at 1.62 V and 85 C | ff_hot with vdd = 1.62 (res and cap low) |
| ff at -40 C | ff_hot with temp = -40 (1.98 V, res and cap low) |
| ss, res and cap low | ss_cold_rc_low (ss, 1.62 V, -40 C) |
| ff, res and cap high | ff_hot_rc_high (ff, 1.98 V, 85 C) |

## Results on the three drawn leaves

The figures below come from one run of `make crossings` on this revision, which took 93 minutes on 8 cores, niced beside two CI runs and other runs. The startup, loopgain, settle and pdsw benches simulate the extracted bias, core and switches. The stage1_op bench reads device parameters, which the extraction renumbers, so it runs with `--schematic`, and the seq_cells bench contains no part of the analog leaves. Every locked row that these benches feed held at every crossing. The stretch row dc_gain was missed at ff, 1.62 V and 85 C (72.5 dB) and held at the others. `signoff sim` reports a missed row without an error status, so the target ended without one, and the miss is read from build/crossings.log.

| Figure | ss, 85 C | ff, 1.62 V, 85 C | ff, -40 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|---|
| settle, slower edge (ns) | 107.2 | 63.8 | 89.4 | 80.1 | 110.0 |
| settle, 40 mismatch seeds, slowest (ns) | 128.0 | 73.9 | 99.4 | 115.5 | 132.0 |
| loop gain UGB, 10 pF (MHz) | 11.8 | 19.3 | 22.1 | 21.2 | 11.4 |
| phase margin, worst of 2 and 20 pF (deg) | 75.6 | 65.8 | 66.1 | 64.0 | 76.9 |
| gain margin, worst of 2 and 20 pF (dB) | 13.0 | 10.7 | 10.32 | 10.31 | 13.6 |
| DC gain, worst (dB) | 79.4 | 72.5 | 80.5 | 80.3 | 77.2 |
| bias start-up to within 10% (us) | 0.342 | 0.164 | 0.239 | 0.370 | 0.261 |
| stage 1 g_mB / g_mi, vin = 0.15 V (schematic) | 5.88 | 6.03 | 5.39 | 5.25 | 6.31 |
| stage 1 node A pole, vin = 0.15 V (schematic, GBW) | 25.2 | 21.6 | 18.3 | 15.8 | 29.8 |
| stage 1 mirror pole, vin = 0.15 V (schematic, GBW) | 4.53 | 3.69 | 3.62 | 3.14 | 5.13 |
| stage 1 sink margin (schematic, V) | 0.194 | 0.200 | 0.161 | 0.145 | 0.212 |
| stage 1 pair margin at vin = 0.15 V (schematic, V) | 0.219 | 0.099 | 0.523 | 0.659 | 0.082 |
| M_B margin at vin = 0.65 V (schematic, V) | 0.246 | 0.235 | 0.544 | 0.147 | 0.646 |
| vbpc sink margin (schematic, V) | 0.046 | 0.015 | 0.368 | 0.026 | 0.390 |
| node B in all at vin = 0.15 V (schematic, MOhm) | 3.50 | 1.44 | 2.17 | 2.03 | 3.03 |
| output sink margin at vout = 0.15 V (schematic, V) | 0.086 | 0.082 | 0.109 | 0.108 | 0.086 |
| switches: rst_n rise after bias_ok (ns) | 12.7 | 9.0 | 5.1 | 11.4 | 6.9 |
| switches: rst_n hold after bias_ok falls (ns) | 2376 | 1377 | 1496 | 2270 | 1744 |
| switches: clamp, release low to vout under 1 mV (ns) | 27.6 | 24.2 | 11.6 | 16.9 | 19.3 |
| switches: bench misses (failures) | 0 | 0 | 0 | 0 | 0 |
| sequencer: cycles to release and ready, N = 1, 4, 16 | 3, 6, 18 and 9, 12, 24 | same | same | same | same |

The gain margin is smallest at ff and -40 C, 10.32 dB, and with ss transistors and low res and cap, 10.31 dB. With C_C at 2.0 pF these two crossings gave 9.8 and 9.9 dB, below the 10 dB row, so C_C was raised to 2.2 pF (see the design failure notes), and the ff -40 C case is kept as the own row gain_margin_ff_cold, which CI runs. At both crossings the low R_b raises the constant-gm bias, so g_mi is high while C_C sits at its low corner, and the node A pole falls to 15.8 to 18.3 GBW on the schematic, short of the plan's 20 GBW budget at ff_hot.

At ff with 1.62 V and 85 C, the input pair is 0.10 V from triode at vin = 0.15 V, node B sees only 1.44 MOhm, and the DC gain falls to 72.5 dB. The vbpc sink there is 15 mV above V_DS,sat, in weak inversion, and 26 mV with ss transistors and low res and cap, so the mirror cascodes' bias has little headroom at low supply. No locked row misses at these crossings. The bias's start-up is slowest with ss transistors and low res and cap, 0.370 us against the 0.5 us row, and at ss_cold itself the supply-ramp case takes 0.463 us (sign-off run, extracted). The switches' hold of a bias_ok dip lies between 1.38 and 2.38 us, since the hold node's drawn wiring adds about half again to its capacitor.

## Settling at ss_cold on the extracted core

The settle run at ss_cold of `signoff run signoff/nevbuf.toml` was repeated outside sign-off with vout, node A, node B, the cascode gate line vbnc, vbp and vbn written out, on the core before its mirror was cascoded and C_C raised to 2.2 pF. Times are from the input edge. This analysis was not repeated on the present design, which settles in 122.7 ns rising and 121.6 ns falling at ss_cold (sign-off run, the three leaves extracted).

The rising step settles in 108.0 ns. The first stage slews, with the tail current charging C_C, at 6.3 V/us, and vout is within 10% of its final value at 67 ns. Linear settling then takes it from 15 mV short at 80 ns to within the 0.5 mV band at 108 ns. The step also lifts vbp by up to 0.9 mV, so the replica current falls and vbnc dips by up to 3.9 mV at 80 to 90 ns. The bias loop clears this in about 300 ns, and it leaves at most +0.24 mV on vout, inside the band.

The falling step settles in 97.4 ns. The driver is cut off, node B rises by 0.77 V, and the class-A sink discharges the load and C_C at 8.6 V/us until about 55 ns. Node B then returns within 10 ns, and vout undershoots by 38 mV at 65 ns. Linear settling brings it from 5.3 mV short at 80 ns into the band at 97 ns. The fall is therefore set by the sink's slew and the driver's recovery from cut-off, and the rise by the first stage's slew. The vbnc disturbance on the fall stays within +1.7 mV and its effect on vout within 0.1 mV.

## Range 1 at the crossings

The loop gain and settling of range 1 ran at the same crossings in the same run of `make crossings`, on the three extracted leaves. Every range 1 row held at every crossing.

| Figure | ss, 85 C | ff, 1.62 V, 85 C | ff, -40 C | ss, res and cap low | ff, res and cap high |
|---|---|---|---|---|---|
| ugb with the 50 pF pin (MHz) | 10.41 | 16.88 | 19.70 | 18.38 | 10.07 |
| phase margin, 20 pF (deg) | 80.5 | 74.9 | 74.3 | 72.5 | 81.5 |
| phase margin, 50 pF pin (deg) | 76.2 | 66.1 | 66.9 | 63.3 | 77.9 |
| gain margin, 20 pF (dB) | 15.3 | 15.5 | 13.2 | 13.1 | 15.9 |
| gain margin, 50 pF pin (dB) | 13.0 | 10.9 | 10.32 | 10.61 | 13.3 |
| settle with the 50 pF pin, slower edge (ns) | 134.4 | 105.2 | 134.0 | 139.0 | 134.0 |
| range 0 with the 50 pF pin, phase margin, least over every crossing (deg) | 62.7 | 54.7 | 51.4 | 48.3 | 57.9 |

The ugb with the pin is lowest with ff transistors and res and cap high, 10.07 MHz against the 10 MHz row, where the high R_b lowers the bias current and C_C is at its high corner. The switched unit cannot grow without taking that crossing below 10 MHz. The gain margin with the pin is lowest at ff with -40 C, 10.32 dB, which the own row gain_margin_pin_range1_ff_cold holds in CI. A pin driven in range 0 keeps at least 48.3 degrees, against the own row's 40 degrees at the sign-off corners.
