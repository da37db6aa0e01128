# Design failures

Each note gives what failed, why, and what was changed. The runs named here are scratch runs of the schematic made while sizing, outside CI.

## Mirror diode out of headroom at ss_cold

The first stage-1 cut used an L = 1 um PMOS mirror with 0.2 V of degeneration. At ss_cold the pfet_01v8 needs about 1.28 V of V_SG at 55 uA for that length, so the mirror node sat at 0.14 V and pushed the A'-side cascode into triode. The offset run gave a sigma of 4.3 mV and a systematic offset of 3 mV. The mirror is now W/L = 240/0.5 with 2.7 kOhm of degeneration, which leaves the mirror node above 0.3 V at ss_cold.

## Mirror pole against phase margin

The larger mirror added about 1.3 pF to the mirror node, which brought its pole near 30 MHz. Phase margin into 20 pF at ff_hot fell to 58 degrees, 3 degrees above the limit. C_C was raised from 1.6 pF to 2.0 pF, which gave 67 degrees there and left GBW at 13 MHz at ss_cold.

## Short-channel gate leaking in power-down

The bias_ok output inverter was first drawn at L = 0.15 um. Its off PMOS leaked 95 nA at ff_hot, about half the power-down limit. Every always-on gate in the bias now uses L = 0.5 um, and the analog blocks draw 0.6 nA disabled at ff_hot.

## Current detector that never saw the start-up

The first bias_ok detector compared a PMOS copy of the bias current with a K = 4 device over a larger resistor. The PMOS copy carries the K = 4 side's current, not the diode's, so the detector read high as soon as any current flowed. With 10 pF of sink gates on vbn, bias_ok then rose after 2 ns and the start-up turned off before vbn had moved, so the bias fell back to zero. The detector now compares the PMOS copy with 1.5 diode units on the loop node, reads high until the loop is near its final point, and is preset high while disabled.

## Slow bias start-up

With the sink gates on the loop node, the beta multiplier settled to within 10% in 1.2 us at tt, against the 0.5 us limit, because its loop gain is close to one near the final point. The sink gates now hang on a two-unit diode of their own outside the loop, and a booster of four PMOS units charges them while det is high. The bias current is within 10% after 0.34 us at tt and 0.40 us at ss_cold.

## Bias-independent discharge too strong

The rst_n hold node needs a discharge path that works even when the bias has died, so that a dead bias still resets the sequencer. A long NMOS with its gate on vdd (W/L = 0.42/20) was tried first and sank 2.85 uA at tt, many times the 85 nA that sets the 1 us hold. The switches block now mirrors a 0.3 to 0.9 uA reference down 200 to 1 into a sink of a few nA, which only runs while en is high and bias_ok is low.

## Start-up bench without an operating point at ss_cold

The first start-up deck began its transients with uic, and at ss_cold the first time step failed with "timestep too small" because every node started at 0 V against a full supply. The deck now starts from the operating point of the disabled state, which converges at every corner.

## Sequencer current read high with the default integration

The sequencer cell bench first read its reset-state supply current about 20% high (2.39 uA against 1.97 uA), because the default tolerance and trapezoidal steps smeared the clock-edge charge. The bench now uses reltol = 1e-4 and gear integration, which agrees with reltol = 1e-5 within 1%.

## Node A pole short of its budget

With node A 80 mV above the sinks' V_DS,sat, the long sinks (W/L = 224/4) were close enough to triode that their intrinsic drain capacitance reached 0.55 pF each, and node A carried 0.8 to 1.2 pF in all. Its pole lay at 11 to 13 GBW, against the 20 GBW budget, and the gain margin at ff and -40 C came down to 11.2 dB. R_c in the cascode bias was lengthened from 91 um to 115 um, which raises node A by about 50 mV. C_A fell to 0.5 to 0.7 pF and the pole rose to 21.5 GBW at ff_hot, while the pair keeps 0.14 V of margin at vin = 0.15 V there.

## Cascode gate capacitor slowing the wake-up

A 2 pF capacitor from R_c's top node to vss shortened settling at tt from 93 ns to 67 ns. The line then charged through the one-unit replica and R_c with a time constant of about 110 ns, and the wake bench at count = 1 found vout 0.61 mV (tt) and 1.16 mV (ss_cold) from its final value when ready rose, outside the 0.5 mV band, so no wake time was given. The replica now runs four units through a quarter of R_c, which keeps node A where it was and cuts R_c times the capacitance to about 27 ns at tt. The wake error at ready is then 0.07 to 0.16 mV (tt and ss_cold, schematic).

## Layout rebuilt over a stale cell

The second build of the core drew every route over empty devices, and both DRC decks then found via pads with no stripes under them. The script begins with `load nevbuf_core`, which read the cell that the first build had left in build/layout, together with generator cells that were no longer there. The layout recipe now deletes the old .mag and GDS files before Magic starts.

## Input pair drawn at half width

The first layout placed one 12-finger block in each quarter of the input pair, which gave each side 24 fingers. LVS reported W = 250.08 um for xin and xfb against 500.16 um in the schematic. Each quarter now holds a 12-finger block of each side, so every row carries four blocks (A B A B over B A B A) between its two tail dummies.

## Generator gate pads below the metal 1 area rule

Below l = 0.26 um the kit's MOS generator alternates the gate contacts between the top and the bottom of the fingers, and each contact has a metal 1 pad of 0.29 by 0.23 um. These pads, and those of the 0.3 um cascodes, failed met1.6 (0.083 um²) in both DRC decks, and via1 cuts on the 0.23 um stripes and bars failed Magic's one-direction enclosure rule (via.5a). Every device now has metal 1 bars over its top and bottom pads, the single-finger dummies are tied on both sides, and each via1 sits on a 0.5 um metal 1 pad along its stripe or bar.

## Latch-up distance of the tail and the sinks

Magic's full rules flagged the tail transistor, 22 um from the n-tap ring of the vdd well, and the inner halves of the two sink rows, more than 15 um from the p-tap ring (LU.3 and LU.2). An n-tap strip on vdd was added above the tail and a p-tap strip on vss between the sink rows.

## Wires too close to the MIM top plates

The vout riser first ran 1.2 um from the top plates of C_C, against the 1.34 um of capm.11, and the metal 4 line of node A met the top-plate strap 0.3 um from the edge of a plate (met4.5a). The riser now runs 3 um from the top plates, and the node A line meets the strap within the span of one plate.

## Node A routes over their budget

The first floorplan kept the sinks, the pair, the cascodes and C_C far apart, joined by a and a2 trunks that ran side by side for 62 um. Against the same layout with everything above metal 1 removed, the routes added 48 fF to node A, 17 fF of it to a2, where the budget is 30 fF. Magic also extracts 18 fF between the plates of each MIM unit besides the device itself, 90 fF on node A in all, which counts with the generators. The a riser now runs straight from the sink rows up through the middle of the pair, the sink rows keep the a drains off their ends, one metal 4 line takes node A from the pair over the cascodes to C_C, the buses are 0.2 um wide, and the bottom plates of C_C are joined at their far edge only. The routes now add 28.4 fF to node A, 17.6 fF to node B and 19.7 fF to the mirror node.

## Loop gain at 2 pF without a -180 degree crossing

Once the cascode gate line was stiffened, the loopgain runs with 2 pF stopped giving figures at every corner, because the phase stayed above -180 degrees up to the 2 GHz end of the sweep and the post script treated that as an error. Extended to 20 GHz, the crossing lay near 5.6 GHz, where omega'n and xi' mean nothing. The crossing near 207 MHz that the 2 pF runs had shown before went with the soft line. The post script now prints the margins at such a load and says that omega'n, xi' and xi are not read there.

## Model falling edge 54% slower than the transistors

The first model took each edge's figures at its final level as small-signal deviations from its starting level, and put the output stage's whole conductance in one linear term. On the falling edge that left the driver's output conductance acting while the driver was cut off, and it pulled the sink's current the wrong way with vout, so the model slewed at 8.9 V/us where the transistors slew at 12.8 V/us and settled in 111 ns against 72 ns at tt (first cut of the model bench, `signoff sim signoff/nevbuf.toml model --corner tt`, extracted core). The model now starts each edge from the operating point at its starting level, solved with the large-signal currents, and scales the driver's share of the output conductance with its current, so it vanishes at cut-off. The sink's own g_ds is read from the operating point.

## Model rising edge slower by the tail node

With the pair as a tanh of the differential input, the model's rising slew was the tail current into C_C, 14.9 V/us at tt, against 10.2 V/us on the transistors (same bench, extracted core). The tail node, with the pair's n-well on it, holds 1.0 pF and rises with the output on a rising edge, so part of the tail current charges it. Its first 50 mV come faster than the slew, because the input step couples 0.32 pF of the input device's gate onto the tail node. The model now has the tail node as a state with both gate capacitances and an exponential law for each input device, whose slope is the measured g_mi.

## Output node capacitance that depends on frequency

Read at 10 MHz in the model's block bench at tt (extracted core), the output node showed 3.0 pF besides the load, against 0.3 pF at 300 MHz. The output sink's gate-drain capacitance kicks its gate line vbo, and the sink's 3.5 mS turns that kick into output current until the line recovers. The model holds this as a series branch of 2.6 pF and 2.6 kOhm at the output (tt, vout = 0.65 V), fitted to the node's capacitance at 1, 30 and 300 MHz.

## Vout rises during wake-up while the clamp is on

The wake run at tt (`signoff sim signoff/nevbuf.toml wake --corner tt`, doc/wake.png) shows vout rising to 85 mV about 50 ns after en, at count = 1 and 4, while bias_ok is low and the clamp is on. A run of the same deck with the inner nodes saved shows the cause. The bias start-up pulls vbp down about 30 ns before vbn and vbo rise, so the tail current flows through the input pair into node A while the folding sinks are still off, and node A rises from 0.02 V to 1.65 V. C_C couples that step onto vout, and the clamp, a 2/0.5 um NMOS, takes about 15 ns to pull it back. Node B stays at vdd, so the driver is not the source. Once the sinks turn on, node A falls to 0.77 V and vout dips to -13 mV. vout is back at vss long before the release, so no row is touched, but the port table's promise that vout is held at vss while waking does not hold for those 50 ns. The start-up now charges the sinks' gate line ahead of the tail and holds vbnc at vss until bias_ok, as the notes below describe, and vout stays within 5 mV of vss until the release (row wake_clamped).

## Model bench blind to the cascoded mirror

The first run of the model bench on the cascoded stage 1 (`signoff sim signoff/nevbuf.toml model --corner tt --schematic`) stopped with "no device of the core found for mirror". The bench found the mirror's output device by its drain on node B, which is now the drain of the cascode xmc2. The bench now finds the mirror devices by their drains on cm and cb, the cascodes by their gates on vbpc, and both sides of the folded cascode by their own nets, and it holds vbpc wherever it holds vbnc. The model has cm and cb as nodes of their own.

## Falling slew below the output sink's limit

Once the output sink was widened to 600 um, the model's slew test failed. With the tt figures of the new core the model's falling edge slewed at 11.1 V/us, against I_out / (C_L + C_C) = 14.1 V/us. The wider sink has twice the gate-drain capacitance, so the output's fall kicks vbo harder, and the gate line takes part of the sink current as a 4.4 pF branch (tt, vin = 0.65 V, where it was 2.6 pF). The transistors agree: the model bench at tt on the schematic gives 11.9 V/us falling, where the extracted old core gave 12.8 V/us. The test now leaves the gate line out when it compares the slew with the limit. settle_fall is not at risk (77.7 ns at tt on the schematic).

## Systematic offset model low at ss_cold

The first cut of the model's systematic offset took the output conductances of the node B side alone. It gave 0.131 mV at ss_cold against 0.165 mV on the transistors, and 0.163 mV against 0.179 mV at tt (`signoff sim signoff/nevbuf.toml model --corner ss_cold --schematic`, and likewise at tt). Node B sits 88 to 158 mV above the mirror gate over the corners, and at tt M_B's g_ds at node B is 17% lower than M_B''s at the mirror gate, so the node B end of the gap understates the current that the gap drives. The model now takes each conductance as the mean of the two sides' devices, which gives 0.166, 0.178 and 0.276 mV against 0.165, 0.179 and 0.279 mV at ss_cold, tt and ff_hot.

## Tail current into node A with the cascode gates held

With vbnc held at vss until bias_ok, the wake run at tt still put 138 mV on vout some 55 ns after en, and node A rose to 1.5 V. With vout clamped, fb is the lower input, so the whole tail current runs into a2. The folding sinks were not yet on, so a2 filled up to the tail node within about 20 ns, and the tail current then turned to the vin side and node A. The sinks' gate line vbn, 15 pF, is now charged from vdd as soon as en rises and held near its final level by a short diode while the kick runs, so the sinks conduct before the tail does.

## Channel charge of the sink gates on vout

Charging vbn and vbo within 10 ns put 16 mV (tt) to 21 mV (ff_hot) on vout 6 to 9 ns after en, with the 2/0.5 clamp. As each sink's channel forms, it draws its inversion charge from its drain, node A for the folding sinks and vout for the output sink. vbo is now charged through a weak 1/2 switch over about 50 ns, and the clamp is 16/0.5. The output sink then holds vout with tens of ohms before node A moves, and vout stays under 5 mV at every corner (wake bench, schematic).

## Kick overdrive behind the cascode gate ramp

Released at bias_ok, vbnc overshot to 1.34 V at tt (final 0.965 V) and node A to 0.56 V, and both took 200 ns to come back. The kick pulled vbp against xmp2 alone, so every PMOS unit ran at 3 to 6 times its current, and nl, which lags on its 3 pF of gates, overshot behind it. The replica then fed nc twice its current. Sixteen units now mirror vbp into the kick node, which stops the kick near vbp's final level, and four booster units with four diodes charge nl at the unit current density. The bias current is within 10% after 0.295 us at ss_cold (was 0.430 us), from `signoff sim signoff/nevbuf.toml startup --corner ss_cold --schematic`.

## Start-up aids giving the bias a second operating point

The first kick floor joined four PMOS diodes to vbp while kickb was low. The settle bench, which starts from the operating point, then gave a rising edge of 898 ns at ss_cold (`signoff sim signoff/nevbuf.toml settle --corner ss_cold --schematic --samples 0`), because the bias sat at 0.6 uA. There det rests half-way, where xdetup balances the detector, kickb is low and the kick is weak. The diodes on vbp share xmn2's current, so the loop gain fell below one and the weak kick held the loop there. The floor's current now returns to the kick node, so it never shares the loop's current. The operating point was then found from 32 starting guesses of vbp, nl, det and the kick nodes at each corner, and from 24 random ones, and every run reached the designed point.

## Slow relaxation of the sink gates

Before the changes above, the bias current reached its 10% band only 0.430 us after en at ss_cold. The sinks' current follows vbn, which the start-up booster drove 80 mV past its final level and which then relaxed through its two-unit diode. vbn now has a six-unit diode and source, three times the conductance, for 18 uA more at tt.

## Cascode gate ramp against the earliest release

The ramp of vbnc from bias_ok into 2% of its final level is 98 ns at ss_cold, 131 ns at tt and 156 ns at ff_hot (`signoff sim signoff/nevbuf.toml wake --corner CORNER --schematic`). The release comes 2 + N cycles after bias_ok and can come 125 ns after it at count = 1, so at tt and ff_hot an unlucky clock phase releases the clamp before the ramp ends, and ss_cold is 2% short of 100 ns. The ramp is an RC charge of nc through R_c, and R_c and the MIM capacitor move together by about 30% over the corners, while the window between 100 ns and 125 ns is 25% wide. In the wake runs every ramp ended before the release (by 23 to 46 ns at count = 1). This is not fixed.

## Gain margin under 10 dB at two crossings

With the cascoded mirror, M_B at L = 0.55 um and C_C at 2.0 pF, `make crossings` found a gain margin of 9.80 dB at ff with -40 C and 9.90 dB with ss transistors and low res and cap (20 pF, vin = 0.15 V, extracted core), where the old core had 11.7 and 11.0 dB. At the sign-off corners the worst was 11.5 dB. The mirror cascodes' source poles, the larger M_B on node A and the driver's longer channel on node B each pull the -180 degree point down a little. A 2 pF capacitor from vbpc to vdd brought only 0.15 to 0.3 dB, and it would hold the cascodes off for some 300 ns at enable, so it was dropped. C_C is now five 14.7 um units (2.2 pF), which gives 10.4 and 10.5 dB at those crossings and at least 11.9 dB at the sign-off corners (`signoff sim benches/crossings.toml loopgain --corner ff_hot --at temp=-40` and `--corner ss_cold_rc_low`, extracted), and lowers the ugb at ss_cold from 13.1 to 11.9 MHz. The ff -40 C case is kept as the own row gain_margin_ff_cold.

## Operating point on an unstable equilibrium of the bias detector

A schematic run of the offset bench at ss_cold (`signoff run --only spec` with stage 1, the compensation and the output stage as schematic cells) gave an offset sigma of 63 mV, because sample 21 returned -400 mV, with vout at vss. Its operating point had det at 0.63 V, the kick half on, bias_ok low and vbnc held at vss, so the amplifier had no cascode current. A transient from that operating point, with or without a small current pulse into det, and a transient from en rising, both reached the on state within a microsecond, so the point is an unstable equilibrium that the DC solver found, not a state that the circuit keeps. The operating-point benches (settle, offset, loopgain, psrr, stage1_op and the model bench's own decks) now set `.nodeset v(xdut.xbias.det)=0`, which steers the solver to the bias's on state, and the same sample then gives -2.2 mV.

## Loop gain rejected at the pin's resonance

The first loop gain runs with the 50 pF pin model failed in the post script. At 40 points a decade the phase turned by 98 to 113 degrees between two points near 1.6 GHz, where the pad resonates with the bond wire, and on the core before range 1 was drawn |T| rose 0.3 to 2.4 dB above unity there (extracted, range 0), which the measurement rejected as a second crossing. The sweep now has 200 points a decade, and the measurement reports the peak and every later unity crossing with its own phase margin, with pm_deg the least of them. On the present core the peak stays 1.5 to 4.6 dB below unity in range 1, and in range 0 with the pin it rises up to 1.0 dB above unity at each corner for at least one input level, where the two later crossings keep 67 to 96 degrees of margin (sign-off run, extracted).

## Body terminals of the C_C switches on a local net

The first netlist of the compensation block had no vss port, so the bodies of the unit's two switches and the pull-down's source sat on a net local to the block. LVS found it as an unmatched net, and in simulation the pull-down held the idle plate to that floating net instead of vss. The block now has a vss port.

## Idle sink segment slowing the falling edge in range 0

With the second sink segment added, the falling edge at ss_cold in range 0 settled in 106.6 ns against 99.9 ns before (`signoff sim signoff/nevbuf.toml settle --corner ss_cold --schematic`), and in 120.3 ns against 115.6 ns on the extraction (sign-off run). The segment's forty fingers put their drain junctions and gate-drain overlap on vout while idle. A scratch copy with the segment removed gave 99.6 ns, and one with a plain 0.35 pF capacitor in its place 104.6 ns, so the slowing is the segment's capacitance on vout, which the class-A sink must discharge on the falling edge. A series switch in the segment's drain would carry 270 uA in range 1 and add as much capacitance of its own, so the segment was left as it is. The switched C_C unit's idle plate was first held at vss, which put the unit's 0.3 pF on vout as well and took the edge to 110.8 ns on the schematic. The idle plate is now tied to vout, so both plates of the idle unit sit on vout. Every range 0 row still holds.

## Operating point on the detector's equilibrium despite the nodeset

With range 1's devices added, the schematic offset run over 200 seeds at ss_cold (`signoff sim signoff/nevbuf.toml offset --corner ss_cold --samples 200 --schematic`) returned -400 mV in sample 130. Its operating point had det at 0.63 V, bias_ok low and vbnc at vss, the same unstable equilibrium that sample 21 once found. Dynamic gmin stepping failed there and true gmin stepping converged to that point, through the .nodeset of det. Added .nodesets of bias_ok and okb in a scratch copy gave the same point. The other 199 samples give a sigma of 1.63 mV. The sign-off's 40 seeds on the extraction do not reach the sample. This is not fixed: a bench that settles from a transient would avoid the solver's point, and a start-up whose detector has no such equilibrium would remove it.

## Node A's routes over budget with the unit's switch

The switch of range 1's C_C unit, its via stack and its metal 4 stub added about 0.44 fF to node A's routes, which then came to 30.006 fF against the 30 fF budget of `make nets`. Node A's metal 4 C_C strap was narrowed from 1.0 to 0.5 um and its metal 4 line to the pair from 0.4 to 0.3 um, which gave back 0.26 fF. Node A's routes are now 29.7 fF.

## Idle plate's strap against capm.11

The first strap that tied the idle unit's plate to vout ran on metal 3 into the unit's bottom plate next to its MIM top plate, and Magic's rules reported three capm.11 errors (MiM cap spacing to unrelated metal 3 under 1.34 um). The strap now runs on metal 2 just above the column's top unit to the bottom plates' metal 3 join at the column's far edge, and drc passes in the core's configuration.

## Bias capacitor over the MIM generator's size

The cascode gate line's hold capacitor of 37.3 um a side could not be drawn, because the kit's MIM generator stops at 30 um. It is now two units of 26.375 um a side with the same area, which their extra edge raises by about 0.4% to 2.82 pF. The schematic carries the two units, so LVS compares like with like.

## Bias dummies dropped as shorted

The first planted slip of the bias tied a whole dummy of the K = 4 row to nl, and LVS passed, because a dummy with every terminal on one net is dropped as shorted. Each dummy now has its gate on its outer stripe and each stripe on its own net, so the slip, which moves only the inner stripe to nl, leaves an off NMOS from nl to vss in the extraction, and lvs fails in the bias's configuration.

## Open plate of the bias's second hold unit

The first bias layout left the lower hold unit's top plate open. Its metal 3 riser started at the upper unit and ended at the nc track, above the lower unit's lead. The riser now spans both leads and the track.

## Latch-up distance in the bias's sink row

In the 27 um tall row of the output sink's replicas, n-diffusion in the middle of the row was just over 15 um from a p-tap, and Magic's rules reported LU.2. A tap strip now runs above every device row of the bias as well as below it.

## Metal spacing of via pads on tight tracks

In both new cells, via pads 0.26 um tall on 0.23 um metal 1 tracks left notches between pads of one net, and via pads on adjacent metal 3 tracks at a 0.65 um pitch came 0.25 um apart (m1.2, m3.2). The bias's metal 1 tracks are now 0.26 um wide, and the switches' metal 3 tracks are 0.4 um wide at a 0.7 um pitch.

## Wide metal 4 beside the decoupling units

The switches' metal 4 vdd_seq sheet and its strap to the decoupling units' top plates ran 0.31 to 0.34 um from the units' own metal 4 contact strips, and wide metal 4 needs 0.4 um (m4.5ab in Magic, met4.5a and met4.5b in the KLayout deck). They now sit 0.41 to 0.44 um away.

## Short from vdd to node B in the switches

The first vdd tie of the switches' logic band landed inside the pull-up on node B and crossed its drain bus, which LVS reported as a short of vdd to b. The search for the tie's place now starts at the band's west end.

## Header tap inside the well edge

The headers' n-tap sat 0.15 um inside the n-well's edge, where diff/tap.10 needs 0.18 um. It moved 0.05 um inwards.

## Settling sample on the detector's equilibrium

With the three leaves drawn, sample 30 of the 40 settle seeds at ss_cold rose in 514.8 ns, and sample 23 of range 1's seeds in 683.8 ns. Their operating points had det at 0.63 V, the bias detector's unstable equilibrium, despite the .nodeset of det. During the run det fell to its on level over about 0.5 us and moved vbpc from 0.28 to 0.21 V and vbnc by 30 mV, so the rising step settled on moving bias lines. The settle bench now holds det at its on level with .ic for the operating point and lets it go at the start of the transient, and sample 30 then rises in 159.4 ns. The equilibrium itself is still there, so the benches that take an AC or DC operating point (loopgain, offset, psrr) keep only the .nodeset.

## Sequencer miscounting with a 2 ns step cap

To shorten CI, the supply, wake and droop decks were tried with a 2 ns cap on the time step instead of 0.5 ns. At tt and ss_cold every figure moved by less than 0.1% and the runs took half as long, but at ff_hot the transistor-level sequencer in the wake deck released the clamp at count = 4 as at count = 1, and the count = 0 run woke in 1.377 us instead of 1.564 us. The decks keep the 0.5 ns cap. The held-clock run of the supply deck became a deck of its own (benches/supply_held.sp), so that its rows and the power-down fault each run one transient.
