Design review
=============

The plan was reviewed before any design work, by hand analysis and small nodal models, and fixed as shown. A second reading of the plan added case S1, the review of the layout, model and logic plan added L1 to L3, the review of the work beyond the specification (DC accuracy, a clean wake-up, a pin range for 50 pF and the drawn bias and switches) added B1 to B5, and the review of range 1's room added M2. Each row names the test or run that covers it, and says so plainly where that part is not built or not run yet.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 27 25

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - At g_mB/g_mi = 4 and a node A pole of 10 GBW, node A's pole and the mirror's zero move the -180 degree point below omega'n, for 7.5 to 9.5 dB of gain margin against the 10 dB row.
     - high
     - g_mB/g_mi of at least 6 and a node A pole of at least 20 GBW at ff_hot, mirror pole of at least 3 GBW. As built with the cascoded mirror and C_C of 2.2 pF, g_mB/g_mi is 6.03 at ff_hot and 5.5 at ss_cold, the node A pole is 22.2 GBW at ff_hot, with node A raised clear of the sinks' saturation (see the design failure notes), and the mirror pole is 3.8 GBW there. At the crossings of ss transistors with low res and cap and of ff with -40 C, outside the sign-off corners, the gain margin is 10.5 and 10.4 dB on the extracted core.
     - The loopgain bench at every corner, 2 and 20 pF, vin = 0.15 and 0.65 V, on the extracted core, and the own row gain_margin_ff_cold at ff with -40 C. The stage-1 block bench prints g_mB, g_mi and the node A pole on the schematic. Both were run at the crossings with `make crossings`, and `make nets` holds the routes on node A to 30 fF.
   * - R2
     - An input pair with L of 0.5 um or more needs 1.08 V of V_SG at ss_cold, so at vin = 0.65 V the tail has no headroom. At L = 0.15 um a 250 um pair alone gives close to 2 mV of offset sigma.
     - high
     - Pair at L = 0.15 um and W = 500 um, with large sinks and a degenerated mirror for the rest of the offset budget. As built, |V_GS| is 0.71 V at ss_cold, the tail keeps 0.17 V of margin, and the offset sigma of 40 seeds is 1.77 mV (first cut, schematic).
     - The stage-1 block bench prints |V_GS| and the tail's margin at vin = 0.65 V, ss_cold. The offset bench runs 40 seeds at ss_cold. The loopgain bench runs vin = 0.65 V at ss_cold.
   * - R3
     - A constant-gm bias gives NMOS their largest overdrive at ff_hot, where an output sink sized at ss_cold is in triode at vout = 0.15 V.
     - medium
     - NMOS headroom budgeted at ff_hot. The output sink is W/L = 600 and node A follows the sinks' V_DS,sat through the cascode bias's resistor.
     - The stage-1 block bench prints V_DS - V_DS,sat of the sinks, cascodes, pair and output sink at vin = 0.15 V. The dc_gain row runs at vin = 0.15 V at ff_hot.
   * - R4
     - With clk running in power-down, the sequencer's flops draw 1 to 3.4 uA, and its leakage alone comes to 110 to 135 nA at ff_hot.
     - high
     - The sequencer sits on vdd_seq behind a long-channel header, with ready and release isolated by en. The driver is at L = 0.25 um.
     - The supply bench at every corner with clk running through 1 kOhm, averaged over 16 periods, and again with clk held (row power_down_clock_held).
   * - R5
     - With count at 1 to 4, release could come before the bias is up and ready while vout is still far from vin.
     - high
     - The sequencer's reset is en and bias_ok, so counting starts only once the bias is good.
     - The wake bench runs count = 1 and count = 4 and prints no value if vout is outside 0.1% at ready's edge. The sequencer's RTL bench runs all 16 counts (row seq_bench).
   * - R6
     - A supply ramp with en high leaves the flops unreset, so ready can rise with the clamp still on.
     - high
     - bias_ok low holds the sequencer in reset and acts as its power-on reset.
     - Failing: with en high through a supply ramp the whole macro releases the clamp while bias_ok is low. en must stay low until vdd is within its range.
   * - R7
     - A planted n-well fault cannot fail ugb, and once the core is drawn a schematic patch never reaches a bench.
     - high
     - Circuit faults go into blocks that stay schematic. The first leaves the bias start-up enabled in power-down.
     - The fault bias_startup_in_powerdown, which must fail power_down in ``signoff run``.
   * - R8
     - The ss_cold slew and GBW budgets assumed 0.6 of the typical bias current, where 0.51 to 0.56 is found.
     - low
     - Budgets restated for a weak-inversion pair.
     - The settle bench at ss_cold prints both slew rates.
   * - R9
     - Extra extractions and the model's runs push CI past 30 minutes.
     - medium
     - Layout faults share one extraction, and faults aim at short benches.
     - The CI wall time is recorded with each landing. The landing that added the model bench, the sequencer's benches and flow, and four planted faults took 19 min 31 s for the whole of .ci/run on a clean clone.
   * - S1
     - While on with clk stopped, a fast supply step from 1.98 V to 1.62 V makes vbp lag vdd, and a brief dip of bias_ok resets the sequencer. The clamp then holds vout at vss for good, since the synchroniser needs clock edges that never come.
     - high
     - vbp is coupled to vdd by a 0.5 pF MIM capacitor so that the PMOS V_SG holds through the step, and bias_ok's falling edge is delayed by about 1 us in the switches block while en low still resets at once.
     - The droop bench steps vdd from 1.98 V to 1.62 V and back in 5 ns while on with clk stopped (rows droop_ready and droop_vout), and the switches block bench prints the delay. A scratch copy with both changes removed (vbp's capacitor to vss, no delay) also kept ready high at tt, ss_cold and ff_hot, because this bias_ok compares two copies of the bias current, which fall together.
   * - L1
     - The step kicks the cascode gate line vbnc through the cascodes' gate capacitance, and the line recovers through R_c in 35 to 80 ns. That tail sets the last 20 to 25 ns of settling at tt, and no planned term of the model holds it.
     - high
     - A 2 pF MIM capacitor from R_c's top node to vss. With the one-unit replica the line then started too slowly for count = 1, so the replica runs four units through a quarter of R_c (see the design failure notes). Settling at tt fell from 88 and 93 ns to about 66 and 64 ns (schematic).
     - The settle bench at every corner and over 40 seeds. The startup, wake and droop benches at every corner after the change, which all held. The model bench's settle_error_pct (row model_agreement), 11.0% at tt on the extracted core, where the model gives 80.1 ns against the transistors' 72.2 ns.
   * - L2
     - A pair of 50 fingers a side in four quarters ends a quarter on a drain, so the end dummies share a drain diffusion on node A or A', stay in the extraction as extra PMOS, and fail LVS.
     - medium
     - 48 fingers of 10.42 um a side, 12 in every quarter, so each block starts and ends on the tail. The schematic follows.
     - lvs in the core's configuration.
   * - L3
     - An Icarus reset test that holds rst_n low from time 0 with a declaration initialiser makes no event, so the flops never see their reset edge and release and ready stay unknown when rst_n rises before the first clock edge.
     - medium
     - The reset test drives rst_n low by an assignment at time 0.
     - The reset test (row seq_reset), 0 unknowns over 252 samples. With rst_n held by a declaration initialiser instead, unclamp and ready stay unknown when rst_n rises before the first clock edge, as the review found.
   * - B1
     - A second bias range for a 50 pF external pin, with 2.3 times the output transconductance, lowers the -180 degree point by 22 to 24% from range 0 at 20 pF, because node B's capacitance is mostly the driver's gate and grows with it. At the crossing of ss transistors with low res and cap the phase margin falls to 54.9 degrees and the gain margin to 10.0 dB on the schematic.
     - high
     - Range 1 keeps the driver at 80/0.3, so node B gains no load, and adds a second output sink segment of forty 20 um fingers on vbo with its own bias unit (the output current rises from about 200 to 480 uA at tt, model bench, extracted) and a 0.3 pF C_C unit switched from node A by a 2/0.15 NMOS, with its idle plate tied to vout in range 0. The unit was sized on the schematic with the pin model, by runs at 0, 0.2, 0.3 and 0.4 pF at ff with -40 C and at ss_cold, not on the nodal model. With the pin at ff with -40 C the gain margin is 10.25 dB with the unit and 9.59 dB with it left out (the planted fault), and the ugb at ss_cold is 10.57 MHz (extracted). Its zero lies at 82 to 105 GBW, and in range 0 the switch adds 2.0 fF of drain to node A on the schematic and 1.0 fF of wiring and coupling in the extraction.
     - The range 1 rows of the loopgain bench at every corner with 20 pF and with the pin model, the own row gain_margin_pin_range1_ff_cold at ff with -40 C, and the planted fault cc_switch_polarity_swapped, which fails that row with 9.59 dB (``signoff run``, extracted). The stage-1 block bench prints the switch's on-resistance and the unit's zero in range 1. Range 1 at the crossings was run with ``make crossings`` (crossing records).
   * - B2
     - A cascoded mirror alone leaves 70.7 dB of DC gain at ff_hot with vin = 0.15 V, because M_B over the low resistance of node A gives node B only about 1.4 MOhm looking down, and 0.6 to 0.75 mV of offset with no mismatch from V(B) - V(m) acting through M_B and M_B'.
     - high
     - The mirror is a wide-swing cascode on vbpc, M_B is 88/0.55 (from 72/0.3), the output sink is 600/0.5 and the driver's L is 0.3 um so that node B sits near the mirror node. As built, the DC gain is 76.3 dB at ff_hot with vin = 0.15 V (86.8 dB at best), and the offset with no mismatch 0.15 to 0.33 mV, with node B 80 to 170 mV above the mirror node. At ff_hot and vin = 0.15 V node B sees 4.2 MOhm looking down and 59 MOhm looking up, g_mB/g_mi is 6.03, the node A pole 22.2 GBW, the mirror pole 3.80 GBW and the cascode sources above 33 GBW (stage-1 block bench, schematic).
     - The loopgain bench's dc_gain at every corner and both inputs (stretch row dc_gain), the own row offset_systematic at vin = 0.15, 0.4 and 0.65 V and every corner, and the stage-1 block bench, which prints node B's resistance each way, g_mB/g_mi, the node A pole and the cascode source poles.
   * - B3
     - With the tail held off until vbn is up, vout still rises to 29 to 55 mV while the clamp is on, because vbnc overshoots with vbp through its replica and M_B lifts node A while node B is held at vdd.
     - high
     - vbnc is held at vss until bias_ok and released on an RC ramp. The start-up charges the sinks' gate lines ahead of the tail current, stops its kick near the final bias level so that vbnc and nc do not overshoot, and the clamp is 16/0.5 um. As built, vout stays within 1.1 to 4.8 mV of vss until the release (extracted). The ramp reaches 2% of its level 100 ns (ss_cold) to 157 ns (ff_hot) after bias_ok, so at tt and ff_hot it can end after the earliest release at count = 1, which comes 125 ns after bias_ok with the worst clock phase. An RC ramp spreads by 1.6 over the corners while that window allows 1.25, so this part of the fix is not met (see the design failure notes).
     - The own row wake_clamped (the highest vout from en to the clamp's release) at every corner and at count = 1, 4 and 0, and the startup, wake and droop benches at every corner.
   * - B4
     - Both circuit faults patch the bias block's schematic. Once the bias is drawn every bench simulates its extraction, so neither fault would be caught.
     - medium
     - Move the faults into the bias's layout script with a build step that draws it again, or into a part that stays schematic.
     - Both patches now change the bias's schematic and layout/nevbuf_bias.tcl alike, and their [[fault]] entries rebuild the layouts with ``make layout``, so LVS still matches and each bench simulates the faulty extraction. In ``signoff run signoff/nevbuf.toml`` on the three drawn leaves, the start-up fault is caught by power_down at 73.5 uA (ff_hot) and the starved sink by settle_fall at 526.7 ns (ss_cold). The model bench on the patched copy of the second (``signoff sim signoff/nevbuf.toml model --corner tt``) reads an output sink current of 34.8 uA instead of 200.8 uA, and the model's falling edge takes 313.7 ns instead of 95.2 ns.
   * - M2
     - Range 1 with a 0.44 pF C_C unit and two tail units: g_mi rises 29% in weak inversion while M_B's current falls, so g_mB/g_mi drops to 4.3 to 4.5 at ff_hot, and a C_C unit alone leaves 9.6 to 9.8 dB of gain margin at ff with -40 C against the cost of a larger driver.
     - misses a row
     - Range 1 adds no tail unit and keeps the driver's size, so stage 1 runs as in range 0 and g_mB/g_mi stays at 6.03 at ff_hot and 5.5 at ss_cold. The C_C unit is 0.3 pF, below the review's 0.4 pF bound, and the gain margin at ff with -40 C with the pin is 10.25 dB (extracted).
     - The stage-1 block bench with range = 1, the loopgain rows of range 1 at every corner, and the own row gain_margin_pin_range1_ff_cold.
   * - B5
     - The pin range and a configuration for each drawn leaf would take CI past 30 minutes.
     - medium
     - Each drawn leaf costs about half a minute of its own configuration, and the pin range's 40 seeds run in CI only while CI stays within 27 minutes.
     - The clean-clone CI wall time is recorded with each landing. With range 1 and its 40 seeds, ``.ci/run`` on a clean clone took 23 min 19 s on the 8-core machine (``make test`` 1396 s, of which the macro's spec took 841 s and its faults 512 s). With the bias and the switches drawn, every run on the three extractions took 1.5 to 2.5 times as long, because the extractions hold one device a finger, and the first clean-clone run took 30 min 26 s (spec 986 s, faults 697 s). Range 1's 40 seeds and the two supply-step rows therefore moved to ``make outside-ci``, the held-clock supply run became a deck of its own, and ``make signoff`` runs 12 jobs on the 8 cores, so that the power-down fault's three supply runs no longer wait for each other. The next clean-clone run took 22 min 36 s beside a niced ``make crossings``, and the last, alone on the machine, took 20 min 32 s (``make test`` 1229 s, of which the macro's spec took 839 s and its faults 277 s).
