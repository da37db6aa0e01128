# nevbuf

nevbuf is a unity-gain buffer hard macro for SKY130 microcontrollers. It takes the on-chip DAC output or the ADC reference (0.15 to 0.65 V) and drives 2 to 20 pF of routing, pad and sampling capacitance. It is specified to settle a 500 mV step to 0.1% within 250 ns and to draw under 200 nA while disabled.

The amplifier is a PMOS-input folded cascode followed by a class-A common-source output stage. It is cascode-compensated: the compensation capacitor C_C returns from vout to node A, the source of the output-side NMOS cascode M_B, so M_B acts as a current buffer and no feedforward path bypasses the second stage. The folded cascode's PMOS mirror is a wide-swing cascode on its own bias line vbpc, and node B sits close to the mirror node, so at the three sign-off corners the open-loop gain stays above 76 dB and the offset with no mismatch below 0.35 mV (sign-off run, extracted). A constant-gm bias, power-down switches with an output clamp, and a wake-up sequencer on a switched supply complete the macro. A static range pin switches in a second output sink segment and a C_C unit, so that the macro can also drive an external pin of up to 50 pF.

```
             count[3:0]  clk
                  |       |
           +------v-------v------+  vdd_seq (switched)
           | nevbuf_seq          |<------------------------------+
           | reset sync, counter |--unclamp_raw, ready_raw--+    |
           +----------^----------+                          |    |
                      | rst_n = en & bias_ok (fall delayed) |    |
 en ---------------+--+-------------------------------------v----+----+
                   |            nevbuf_pdsw: header, isolation,        |
                   |            clamp, B pull-up, rst_n                |--> ready
                   |            +----------------------+---------+-----+
              +----v-----+      | clamp, B pull-up     |
 range ---+-->| nevbuf_  |      |                      |
          |   | bias     |------+---> bias_ok          |
          |   +----+-----+                             |
          |        | vbp vbn vbnc vbpc vbo range_n     |
      +---v--------v------ nevbuf_core ----------------v------------+
      |  vin --> nevbuf_stage1 --B--> nevbuf_output --+-----------> vout
      |  fb ---> folded cascode        PMOS driver    |             |
      |   ^            ^ A               NMOS sink,   |             |
      |   |            |                 second sink  |             |
      |   |      nevbuf_comp <------- C_C ------------+             |
      |   |            switched unit in range 1                     |
      +---|---------------------------------------------------------+
          +------------------ feedback wire from vout
```

## Results

The amplifier core (stage 1, the compensation and the output stage), the bias and the switches are drawn, and every row is judged on their three extractions (capacitance only), with estimated straps between the cells. The extracted figures come from `signoff run signoff/nevbuf.toml` of this revision, run by `.ci/run` on a clean clone, except the four own rows marked "outside CI", which come from `make outside-ci` (benches/outside_ci.toml) on the same extractions. The schematic figures come from `signoff run --only spec` on a copy of the configuration that lists every leaf as a schematic cell (the bias, stage 1, the compensation, the output stage and the switches), and for the rows of the wake, supply and droop benches from `signoff sim` of those benches on the same copy after their decks were last changed, both run once outside CI. Those of the bias's and the switches' own rows come from `signoff sim --schematic` of their benches. A worst figure is the worst over the corners tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V, 85 C, res and cap low), and over the load and input values that the row names. The place given is that of the extracted figure.

| Row | Limit | Extracted | Schematic | Where | Status |
|---|---|---|---|---|---|
| settle_tt: slower 0.15 to 0.65 V step to 0.1%, 10 pF | at most 250 ns | 87.2 ns | 80.7 ns | tt | met |
| settle_rise | at most 250 ns | 122.7 ns | 111.1 ns | ss_cold | met |
| settle_fall | at most 250 ns | 121.6 ns | 106.6 ns | ss_cold | met |
| settle_rise_mc, 40 mismatch seeds | at most 250 ns | 159.4 ns | 130.5 ns | ss_cold, sample 30 | met |
| settle_fall_mc, 40 mismatch seeds | at most 250 ns | 153.9 ns | 140.3 ns | ss_cold, sample 23 | met |
| ugb, 10 pF | at least 10 MHz | 11.89 MHz | 12.51 MHz | ss_cold, vin = 0.65 V | met |
| phase_margin, 2 and 20 pF | at least 55 deg | 68.1 deg | 69.6 deg | ff_hot, 20 pF, vin = 0.15 V | met |
| gain_margin, 2 and 20 pF | at least 10 dB | 11.74 dB | 12.06 dB | ss_cold, 20 pF, vin = 0.15 V | met |
| offset_sigma, 40 mismatch seeds | at most 2 mV | 1.18 mV | 1.81 mV | ss_cold | met |
| wake, count = 1, 4 and 0 | at most 2 us | 1.628 us | 1.565 us | ss_cold, count = 0 | met |
| startup, from en and from a supply ramp | at most 0.5 us | 0.463 us | 0.304 us | ss_cold, supply ramp | met |
| power_down, clk running | at most 200 nA | 52.5 nA | 52.5 nA | ff_hot | met |
| quiescent | at most 800 uA | 407 uA | 407 uA | tt | met |
| dc_gain (stretch) | at least 75 dB | 76.2 dB | 76.3 dB | ff_hot, vin = 0.15 V | met |
| psrr at 100 kHz (stretch) | at least 40 dB | 60.6 dB | 61.0 dB | ss_cold | met |
| droop_ready (own row, outside CI) | 0 ns | 0 ns | 0 ns | every corner | met |
| droop_vout (own row, outside CI) | at most 0.5 mV | 0.240 mV | 0.231 mV | ff_hot | met |
| gain_margin_ff_cold (own row): 20 pF, ff at -40 C | at least 10 dB | 10.32 dB | 10.65 dB | ff, 1.98 V, -40 C, vin = 0.15 V | met |
| offset_systematic (own row): offset with no mismatch, vin = 0.15, 0.4 and 0.65 V | -0.5 to 0.5 mV | 0.151 to 0.324 mV | 0.155 to 0.332 mV | ff_hot, vin = 0.15 V | met |
| wake_clamped (own row): highest vout from en to the clamp's release, count = 1, 4 and 0 | at most 10 mV | 4.76 mV | 4.91 mV | ff_hot | met |
| power_down_clock_held (own row) | at most 200 nA | 2.9 nA | 4.3 nA | ff_hot | met |
| ugb_pin_range1 (own row): range 1, 50 pF pin | at least 10 MHz | 10.52 MHz | 11.07 MHz | ss_cold, vin = 0.65 V | met |
| phase_margin_range1 (own row): range 1, 20 pF | at least 55 deg | 75.4 deg | 76.5 deg | ff_hot, vin = 0.15 V | met |
| phase_margin_pin_range1 (own row): range 1, 50 pF pin, least over every crossing | at least 55 deg | 68.8 deg | 70.1 deg | ff_hot, vin = 0.15 V | met |
| gain_margin_range1 (own row): range 1, 20 pF | at least 10 dB | 14.0 dB | 13.8 dB | ss_cold, vin = 0.15 V | met |
| gain_margin_pin_range1 (own row): range 1, 50 pF pin | at least 10 dB | 11.83 dB | 12.12 dB | ss_cold, vin = 0.15 V | met |
| gain_margin_pin_range1_ff_cold (own row): range 1, 50 pF pin, ff at -40 C | at least 10 dB | 10.32 dB | 10.60 dB | ff, 1.98 V, -40 C, vin = 0.15 V | met |
| phase_margin_pin_range0 (own row): range 0 with the 50 pF pin, a wrongly set range | at least 40 deg | 55.0 deg | 56.7 deg | ff_hot, vin = 0.15 V | met |
| settle_rise_pin_range1 (own row): range 1, 50 pF pin | at most 250 ns | 132.6 ns | 120.7 ns | ss_cold | met |
| settle_fall_pin_range1 (own row): range 1, 50 pF pin | at most 250 ns | 174.1 ns | 165.4 ns | ss_cold | met |
| settle_rise_pin_range1_mc (own row, outside CI): 40 mismatch seeds | at most 250 ns | 175.2 ns | 142.9 ns | ss_cold, sample 30 | met |
| settle_fall_pin_range1_mc (own row, outside CI): 40 mismatch seeds | at most 250 ns | 215.3 ns | 193.6 ns | ss_cold, sample 23 | met |
| quiescent_range1 (own row) | at most 800 uA | 680 uA | 680 uA | tt | met |
| power_down_range1 (own row): range at 1 while disabled | at most 200 nA | 52.3 nA | 53.1 nA | ff_hot | met |
| offset_systematic_range1 (own row): vin = 0.15, 0.4 and 0.65 V | -0.5 to 0.5 mV | 0.025 to 0.117 mV | 0.027 to 0.129 mV | ff_hot, vin = 0.15 V | met |
| core_ugb (core's own configuration), 10 pF | at least 10 MHz | 11.95 MHz | | ss_cold, vin = 0.65 V | met |
| bias_start (bias's own configuration): bias_ok after en, both ranges | at most 500 ns | 125.9 ns | 113.3 ns | ss_cold, range 0 | met |
| pdsw_rst_n_rise (switches' own configuration): rst_n after bias_ok | at most 50 ns | 11.4 ns | 6.6 ns | ss_cold | met |
| model_agreement: model against transistor settling | at most 15% | 9.2% (95.2 ns against 87.2 ns) | | tt | met |
| seq_bench: failures of the sequencer bench | 0 | 0 | | RTL, Icarus | met |
| seq_reset: unknown outputs after reset | 0 | 0 | | RTL, Icarus | met |
| seq_route: violations after routing | 0 | 0 | | sky130hd | met |
| seq_setup: worst setup slack, 5% derate | at least 0 ns | 5.13 ns | | fast corner, rst_n input bound | met |
| seq_hold: worst hold slack, 5% derate | at least 0 ns | 0.171 ns | | fast corner | met |

The mean of the 40 offset samples is 0.13 mV beside their sigma of 1.18 mV (extracted, sign-off run). The 40-seed offset figure moves whenever the netlist changes, because the samples' draws change with it. Drawing the bias and the switches moved it from 1.39 to 1.18 mV on the extraction and from 1.95 to 1.81 mV on the schematic. Over 200 seeds at ss_cold (`signoff sim signoff/nevbuf.toml offset --corner ss_cold --samples 200`, extracted, outside CI), samples 147 and 172 returned -400 mV, because their operating points landed on the bias detector's unstable equilibrium (det near 0.63 V), where the DC solver arrives despite the .nodeset of det. Over the other 198 the sigma is 1.46 mV and the mean 0.12 mV, and over seeds 41 to 200 without those two the sigma is 1.52 mV. The same equilibrium was met before the leaves were drawn, in schematic sample 130 of 200 and schematic sample 21 of 40. A transient from that point, and one from en rising, reach the on state. The operating-point benches steer the detector node to its on level with a .nodeset, and the settle bench holds it there with .ic for its operating point (doc/design_failures.md), but the equilibrium itself is not removed from the circuit.

The open-loop DC gain is 76.2 to 86.8 dB over the corners and both ends of the input range, read at 10 Hz, where the loop gain is flat. The offset with no mismatch comes from node B sitting 80 to 170 mV above the mirror node. The stage-1 block bench (doc/block_benches.md) gives node B's resistance each way.

The loopgain bench prints the effective damping and natural frequency beside the loop gain. omega'n is read where the phase crosses -180 degrees, xi' comes from Eq. (13) of Aminzadeh and Lotfi, "On the Power Efficiency of Cascode Compensation over Miller Compensation in Two-Stage Operational Amplifiers", Section 2, and xi from Eq. (14). g_mB and C_C are read from node A's admittance with vout, node B and the cascode gate held at AC ground, since the extraction renumbers the devices. From `signoff run signoff/nevbuf.toml` of this revision (the three leaves extracted), at tt and vin = 0.15 V:

| Load | UGB | Phase margin | Gain margin | omega'n / 2 pi | xi' | xi |
|---|---|---|---|---|---|---|
| 2 pF | 15.2 MHz | 79.2 deg | 19.9 dB | not read | not read | not read |
| 10 pF | 15.3 MHz | 76.2 deg | 14.8 dB | 90.1 MHz | 0.53 | 0.58 |
| 20 pF | 15.4 MHz | 72.4 deg | 12.1 dB | 66.8 MHz | 0.71 | 0.75 |

With 2 pF the phase stays above -180 degrees up to the 2 GHz end of the sweep, so omega'n is not read there and the gain margin is the smallest -20 log |T| above the unity-gain frequency, at the peak near 220 MHz. That peak was 16.1 dB below unity on the core before range 1 was drawn, 17.9 dB below once the core also carried the idle second sink segment's drains on vout, and is 19.9 dB below with the bias and switches drawn and the straps between the cells estimated afresh. Its cause was not isolated. Before the cascode gate line was stiffened, the phase crossed -180 degrees near 207 MHz at this load (schematic). g_mB is 1.39 mS and C_C 2.33 pF at tt on the extraction, where the schematic gives 2.22 pF. Magic extracts about 18 fF between the plates of each MIM unit besides the device.

The sign-off command labels the netlist "layout" in spec/values.csv for the rows whose benches hold only the three drawn leaves, and "schematic" ("met on the schematic" in its messages) for the rows whose benches also simulate the sequencer's kit-cell netlist (wake, supply, supply_held), which has no extracted layout. The cells.spice of each of those runs holds the three leaves as "extracted by Magic", and the figures above are those of the extractions. signoff/pending, which CI prints, holds no open item. The datasheet, doc/datasheet.md, gives the minimum, typical and maximum of every row over the corners.

## Range 1 for a 50 pF pin

The range pin selects the load. With range = 0 the macro drives 2 to 20 pF on chip, as above. With range = 1 it drives an external pin of up to 50 pF: the output stage switches in a second sink segment, and C_C grows by a switched unit. range may change only while en is low.

The second segment is forty more 20 um fingers of the output sink, with its gate switched between vbo and vss by two small NMOS switches. The bias block adds a matching unit on vbo in range 1 (two PMOS units into 4/3 of a sink finger), so the segment runs at the first segment's current density and the sink gate line stays as stiff against twice its gate load. The driver's current rises from about 200 to 480 uA at tt and vin = 0.65 V (model bench, extracted). The driver keeps its size, because node B's capacitance is mostly the driver's gate, so a wider driver would raise C_B along with its g_mL. The larger current lowers node B towards the mirror node, so range 1 has less systematic offset than range 0. The switched C_C unit is a 0.3 pF MIM unit in C_C's column, joined to node A by a 2/0.15 NMOS on its node A side. In range 0 a second switch ties its idle plate to vout, so that both plates sit on vout and the unit loads neither node. Held at vss instead, it slowed the falling edge at ss_cold by about 4 ns (schematic). Its zero lies 82 to 105 GBW out, and in range 0 the switch adds 2.0 fF of drain to node A (stage-1 block bench, schematic) and 1.0 fF of wiring and coupling (`make nets`). With the pin at ff and -40 C the gain margin is 10.32 dB with the unit and 9.66 dB with its switches' gates swapped, which leaves it idle, and the unit is kept at 0.3 pF because the ugb with the pin at ss_cold is 10.52 MHz with it (sign-off run and its planted fault, extracted).

The loopgain and settle decks model the external pin rather than a bare capacitor: 2 pF of pad and ESD at vout, then 0.5 Ohm and 3 nH of bond wire and package, then 48 pF on the board (`pin = 1`). The pad resonates with the wire near 1.5 to 1.6 GHz and gives |T| a second peak there. In range 1 it stays 1.3 to 4.5 dB below unity. In range 0 with the pin it rises up to 1.1 dB above unity at each corner for at least one input level, so |T| crosses unity twice more there, with 67 to 89 degrees of margin at those crossings (sign-off run, extracted). The loop gain measurement reports that peak (peak_db, peak_mhz, peak_deg) and every later unity crossing with its own phase margin (pm_second_deg, crossings), and pm_deg is the least margin over all crossings. The loop gain is swept at 200 points a decade, because the phase turns by up to 113 degrees between points of a 40-point sweep at the resonance. With range left at 0 and the pin attached, the loop keeps at least 55.0 degrees (own row phase_margin_pin_range0, limit 40 degrees), but the gain margin falls to 9.75 dB at ff_hot (sign-off run, extracted), and the falling edge into the pin settles in 230 ns at tt and 320 ns at ss_cold, because one sink segment slews 50 pF at only 2.2 V/us there (`signoff sim signoff/nevbuf.toml settle --corner CORNER --samples 0 --at range=0 --at pin=1`, extracted). Set range = 1 for the pin.

## Layout of the core

![nevbuf_core layout](doc/nevbuf_core_layout.png)

The core measures 144.9 um by 136.1 um (19,725 um2, nevbuf_core.area_um2 in `signoff run signoff/nevbuf_core.toml`). The vdd n-well at the top holds the two degeneration resistors between dummy strips, then in one row the interdigitated mirror, its two cascodes interdigitated in the same pattern (each with a dummy at either end), and the output driver, with the tail above them. Below it the input pair sits in its own n-well on the tail net, in common centroid over two rows of four 12-finger blocks (A B A B over B A B A) with a tail dummy at each row end. The cascodes M_B and M_B' have their own p-tap ring beside it, next to C_C's column of five MIM units on the right, with the switched 0.3 pF unit of range 1 above the column and its two switches in the gap between them. The sinks, in two interdigitated rows, and the output sink fill the vss band at the bottom, and the second sink segment of range 1 sits above the output sink in its own p-tap ring, with its two gate switches between the segments. The range and range_n lines run across the core on metal 2 below the vdd well. In the core's configuration drc (the kit's KLayout deck and Magic's full rules), lvs and pex pass. Antenna and density rules are not run.

`make nets` prints the capacitance of the sensitive nets from the extraction, and the share of the routes against the layout extracted with every route above metal 1 removed. It fails if a route share exceeds its budget. From `make nets` of this revision:

| Net | Total | Devices alone | Routes | Route budget |
|---|---|---|---|---|
| node A (a) | 260.7 fF | 231.0 fF | 29.7 fF | 30 fF |
| node B (b) | 41.4 fF | 32.1 fF | 9.3 fF | 20 fF |
| mirror node (xstage1_m) | 96.3 fF | 81.1 fF | 15.2 fF | 30 fF |
| diode side's cascode source (xstage1_cm) | 71.7 fF | 58.1 fF | 13.6 fF | 20 fF |
| output side's cascode source (xstage1_cb) | 69.1 fF | 55.2 fF | 13.9 fF | 20 fF |
| switched C_C unit's plate (xcomp_ccr), node A's extension in range 1 | 16.0 fF | 15.5 fF | 0.6 fF | 10 fF |

The devices' share of node A includes about 95 fF between the MIM plates. The switch of the range 1 unit, its vias and the unit beside the top plate add 1.0 fF to node A, 0.44 fF of it in routes, and the C_C strap on metal 4 was narrowed from 1.0 to 0.5 um to keep node A's routes within 30 fF. Node B carries only the output cascode's four inner drain stripes, so it is lighter than the mirror node.

## Layout of the bias and the switches

![nevbuf_bias layout](doc/nevbuf_bias_layout.png)

The bias measures 113.55 um by 124.0 um (14,080 um2, nevbuf_bias.area_um2 in `signoff run signoff/nevbuf_bias.toml`). It sits west of the core in the macro's floorplan, with its bias lines leaving on metal 1 at its east edge and en, range and bias_ok on metal 2 at its south edge. The resistors stand in a column on the west side, R_p in an n-well of its own and R_b and R_c each between two dummy strips of their width, under the two MIM capacitors. Five device rows fill the rest. The PMOS row holds every 8/1 source from vbp as fingers of one unit (D, xtdp, xmp5, xmp1, xmp2, xmp3, xmp6, xbst, xmp4r, D), with the beta multiplier's two devices in the middle, and the 12/1 source of vbo beside it with room to grow. The K = 4 row is D 2 1 2 D in 14/4 units. The replicas of M_B, of the mirror cascode and of the output sink are drawn with the fingers of the devices they copy and end their rows on the east side. The 37.3 um hold capacitor of the cascode gate line is two 26.375 um units, because the kit's MIM generator stops at 30 um.

![nevbuf_pdsw layout](doc/nevbuf_pdsw_layout.png)

The switches measure 145.0 um by 80.0 um (11,600 um2, nevbuf_pdsw.area_um2 in `signoff run signoff/nevbuf_pdsw.toml`). They sit under the core, with the sequencer's routed block to their east. The logic runs in one band along the north edge, with the pull-up under node B's port and the clamp under vout's, so both wires stay short. The six decoupling units sit on one metal 3 bottom plate on vss, and the eight headers are drawn as 64 fingers of 5/0.5 in four rows at the east edge, their drains on a metal 4 sheet that joins the units' top plates and the vdd_seq port. en, bias_ok and vbn enter on metal 3 at the west edge, and rst_n, unclamp_raw and ready_raw leave on metal 3 at the east edge.

In each cell's configuration drc (the kit's KLayout deck and Magic's full rules), lvs and pex pass, and its row holds on its extraction (doc/block_benches.md). A planted slip in the bias (tests/faults/bias_dummy_on_signal.patch) moves one stripe of a dummy of the K = 4 row onto nl, and lvs refuses it. Antenna and density rules are not run in either cell.

`make nets` also prints the wiring capacitance of the bias lines in each leaf's extraction (every capacitor on the net, to the rails and to other nets). From `make nets` of this revision:

| Line | Bias | Core | Switches | Sum |
|---|---|---|---|---|
| vbp | 156.1 fF | 11.0 fF | | 167.1 fF |
| vbn | 109.3 fF | 158.5 fF | 25.9 fF | 293.7 fF |
| vbnc | 63.4 fF | 25.1 fF | | 88.5 fF |
| vbpc | 45.0 fF | 23.3 fF | | 68.3 fF |
| vbo | 69.7 fF | 56.4 fF | | 126.1 fF |

The straps between the cells are not drawn yet. nevbuf_analog.spice carries an estimate for each, from the distance between the ports in the planned floorplan at about 0.2 fF/um, and the benches simulate those estimates with the three extractions. vbn's track in the switches runs beside en and bias_ok, so 10.1 fF of its 25.9 fF there couples to en and 6.5 fF to bias_ok, against the line's 10 pF of gates.

## Model

model/nevbuf/model.py is the amplifier's model. It follows Eqs. (1) to (17) of Aminzadeh and Lotfi, Section 2, and extends Eq. (1) with the nodes that this single-ended stage adds: node A's pole, node A', the mirror node and the sources of the two mirror cascodes (cm and cb), the tail node with the input devices' gate capacitance, the input devices' and the driver's gate-drain capacitance, and the output sink's gate line, which loads the output as a series RC branch. A large-signal step adds the pair's steering of the tail current, the driver's cut-off, its output conductance, which goes with its current, and the triode regions of the mirror cascode and the mirror device, which stop node B. The model gives the loop gain and its margins, xi, xi' and omega'n by Eqs. (7), (12) and (14), the phase margin by Eq. (16), each edge's slew limit and settling time, the open-loop DC gain from the devices' output conductances, the input offset with no mismatch, and the input offset sigma from the pair, sinks, mirror and cascodes with the kit's threshold mismatch slopes. The output noise is integrated from a .noise run of the whole buffer by model/nevbuf/noise.py. ngspice's devices are silent in transient, so the noise figure is an estimate from .noise.

The model's DC gain takes node B's resistance looking up through the cascoded mirror and looking down through M_B over node A, and a third path: a change of node B's voltage moves M_B's current, part of which flows through the input pair's drain conductance to node A' and comes back onto node B through the mirror. That path roughly doubles the down side's conductance. The systematic offset is V(B) - V(m) acting through the same three paths, since node B sits above the mirror node, which the driver's and the mirror's gate voltages set.

The command bench `model` (benches/model.py) takes every parameter from block benches of the same netlist that the sign-off simulates: node admittances read with AC holds, and device currents and g_m from the operating point, with the devices found by their nets because the extraction renumbers them. It then runs the settle bench's own deck (the whole buffer's 0.15 to 0.65 V step into 10 pF), a loop gain run and an operating point of the buffer, and prints the model's figures beside the transistors'. Each edge takes the parameters of its final level. From `signoff run signoff/nevbuf.toml` of this revision, at tt with the three leaves extracted:

| Figure | Model | Transistors |
|---|---|---|
| settling, rising edge | 84.1 ns | 83.5 ns |
| settling, falling edge | 95.2 ns | 87.2 ns |
| settle_error_pct (row model_agreement) | 9.2% | |
| slew, rising and falling | 9.6 and 10.6 V/us | 9.4 and 10.8 V/us |
| slew limit, rising: I_tail / (C_C + C_tail) | 9.4 V/us | |
| slew limit, falling: I_out / (C_L + C_C) | 12.9 V/us | |
| linear settling alone, rising and falling | 55.6 and 53.0 ns | |
| UGB, 10 pF | 15.0 MHz (GBW by Eq. (6) 15.6 MHz) | 15.3 MHz |
| phase margin, 10 pF | 78.5 deg (85.6 deg by Eq. (16)) | 76.2 deg |
| gain margin, 10 pF | 14.7 dB | 14.8 dB |
| omega'n / 2 pi, 10 and 20 pF | 140 and 106 MHz by Eq. (12), 103 and 77 MHz as the model's -180 degree point | 90.1 and 66.8 MHz |
| xi', 10 and 20 pF | 0.34 and 0.45 by Eq. (12) | 0.53 and 0.72 |
| xi, 10 and 20 pF | 0.38 and 0.48 by Eq. (14) | 0.58 and 0.76 |
| open-loop DC gain, vin = 0.15 V | 81.0 dB (stage 1 57.3 dB, output stage 23.7 dB) | 80.8 dB |
| node B's resistance, vin = 0.15 V | 3.22 MOhm (up 47.0, down 5.79, back through the mirror 8.56) | 3.25 MOhm |
| input offset with no mismatch, vin = 0.4 V | 0.178 mV (V(B) - V(m) = 121 mV) | 0.179 mV |
| input offset sigma | 1.54 mV (pair 0.96, sinks 0.82, mirror 0.89, M_B 0.11, mirror cascodes 0.02) | 1.18 mV over 40 seeds and 1.46 mV over 198 of 200, at ss_cold |
| output noise, 10 Hz to 100 MHz | 285 uV rms (estimate from .noise) | |

The transistors' node B resistance is read from node B's admittance in the model's block bench. Their xi' and omega'n are read where the loop phase crosses -180 degrees, and Eq. (12) leaves out node A's pole, the mirror and the cascode sources, which pull that point down, so Eq. (12) puts omega'n about 55 to 58% above the transistors' -180 degree point. The extended model's own -180 degree point lies 14 to 16% above the transistors', and its phase margin at 10 pF 2.3 degrees higher. The same bench at ss_cold and ff_hot, run once outside CI on this revision, gave settle_error_pct of 1.4% and 13.5% (`signoff sim signoff/nevbuf.toml model --corner ss_cold` and `--corner ff_hot`). At ff_hot the model's falling edge recovers from its undershoot more slowly than the transistors'.

The model bench takes range and the pin too: `signoff sim signoff/nevbuf.toml model --corner CORNER --at range=1 --at pin=1` runs its block benches in range 1, counts the second sink segment in the output sink, loads the model's output node with the pin's admittance, and runs the settle deck with the pin. The model_agreement row stays a range 0 row. On the three extracted leaves, outside CI (`signoff sim signoff/nevbuf.toml model --corner tt,ss_cold,ff_hot --at range=1 --at pin=1` on this revision):

| Figure, range 1 with the 50 pF pin | tt | ss_cold | ff_hot |
|---|---|---|---|
| settling, rising edge, model and transistors | 92.0 and 90.6 ns | 135.4 and 132.6 ns | 59.6 and 56.4 ns |
| settling, falling edge, model and transistors | 127.8 and 122.4 ns | 184.2 and 174.1 ns | 91.0 and 104.0 ns |
| settle_error_pct | 4.4% | 5.8% | 12.5% |
| UGB, model and transistors | 13.3 and 13.6 MHz | 10.6 and 10.8 MHz | 17.4 and 17.8 MHz |
| phase margin, model and transistors | 76.1 and 73.2 deg | 78.2 and 75.6 deg | 72.7 and 68.8 deg |
| gain margin, model and transistors | 13.1 and 12.1 dB | 12.5 and 11.8 dB | 13.0 and 11.9 dB |
| pad peak of \|T\|, model and transistors | -35.8 and -3.0 dB | -35.3 and -1.7 dB | -36.0 and -4.5 dB |

The model places the pad's peak more than 30 dB too low. The transistors' loop gain flattens near -40 dB above 300 MHz even with a bare 20 pF, where the model's falls away, on the schematic as well as on the extraction, so the transistors have a path from fb to vout at those frequencies that the model lacks. It was not located. The model's margins are therefore no check of the peak, which only the loopgain bench measures.

At tt the rising edge slews on the tail current, part of which charges the 1.0 pF tail node, and its last 0.1% is the closed loop's small-signal settling. The falling edge slews on the output sink with the driver cut off, undershoots while node B comes back from the cascode's triode region, and then settles as a small-signal step. The output sink's gate-drain capacitance kicks its gate line vbo on the falling edge, and the line takes part of the sink's current, so the falling edge slews at 10.8 V/us rather than the sink's own limit of 12.9 V/us. The degeneration resistors and the bias resistors make 6.6% of the output noise, so the poly resistors do make noise in .noise.

## Sequencer

rtl/nevbuf_seq.sv is checked by two Icarus Verilog benches that rtl/run_bench.py compiles and runs. rtl/nevbuf_seq_tb.sv drives en and bias_ok, forms rst_n as the switches block does, and compares unclamp and ready with a reference model on every clock edge: all 16 counts, both orders of en and bias_ok, the clock stopped after ready, and a reset while counting (row seq_bench, 0 failures in 5344 comparisons). rtl/nevbuf_seq_reset_tb.sv fails on any unknown output, with rst_n low from time 0 and with rst_n released before the first clock edge (row seq_reset, 0 unknowns in 252 samples). It drives rst_n low by an assignment at time 0, because a declaration initialiser makes no event and the flops would never see their reset edge. The clamp release port is named unclamp, since release is a SystemVerilog keyword.

flow/seq_flow.py synthesises the sequencer again with flow/synth_seq.tcl and runs the stock OpenROAD flow on sky130hd in a 50 um by 50 um die, with the slow (ss, -40 C, 1.60 V) and fast (ff, 100 C, 1.95 V) corners, a 5% derate and DONT_BUFFER_PORTS = 1. It then times the routed block at each corner with that corner alone loaded and prints the violations of the router and of the kit's KLayout deck, and the worst setup and hold slack. OpenSTA times the latch and AND gate of the clock as a clock gate at both corners, so the kit's integrated clock gate cell is not needed. From `signoff run signoff/nevbuf.toml` of this revision:

| Figure | Slow corner | Fast corner |
|---|---|---|
| worst setup slack | 5.46 ns | 5.13 ns |
| worst hold slack | 0.645 ns | 0.171 ns |
| DRC violations (router and KLayout) | 0 | |

The worst setup slack is that of the 5 ns bound on the rst_n input, not of a register path. The routed netlist adds ten clkbuf_8 clock-tree buffers, a dlygate4sd3_1 hold buffer and a buf_4 to the synthesised netlist that the wake, supply and droop benches simulate at transistor level, so those benches do not include the clock tree.

## Ports

| Pin | Type | Range | Use |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | analog blocks, and the sequencer through its header |
| vss | ground | 0 V | |
| vin | analog in | 0.15 to 0.65 V | DAC output or ADC reference, source up to 2 kOhm |
| vout | analog out | 0.15 to 0.65 V | 2 to 20 pF, held at vss while disabled or waking |
| en | digital in | vdd levels | 1 turns the macro on, asynchronous, hold it low until vdd is within its range |
| clk | digital in | 16 MHz | needed only while waking, may run while disabled |
| count[3:0] | digital in | tied | N, cycles from bias-good to release, 0 reads as 16 |
| range | digital in | static, changed only while en is low | 0 for 2 to 20 pF on chip, 1 for an external pin of up to 50 pF |
| ready | digital out | vdd levels | 1 once the wake-up sequence has ended |

After en rises, the bias starts and raises bias_ok. The sequencer leaves reset two cycles later, counts N cycles, releases the clamp and raises ready six cycles (375 ns) after that. A low en powers the analog blocks down at once and removes the sequencer's supply. A dip of bias_ok while on is ignored for about 1.5 us (1.91 us at tt, 1.51 to 2.62 us over the sign-off corners and 1.38 to 2.38 us at the crossings in the switches block bench, extracted), so a fast supply step never resets the sequencer, which can run with its clock stopped. Set count to 4 unless the system needs a faster wake-up. The wake row is run at count = 1, 4 and 0 (16 cycles), and ready comes 12 cycles after bias_ok at count = 4. While waking, the bias charges the sinks' gate lines before the tail current flows and holds the cascode gate line vbnc at vss until bias_ok, then releases it on an RC ramp, so vout stays within 5 mV of vss until the clamp's release (own row wake_clamped, sign-off run, extracted).

## Files

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, nevbuf_core.spice (stage 1, compensation, output), nevbuf_analog.spice (core, bias, switches, wire loads) and nevbuf.spice (adds the sequencer) |
| rtl/ | the sequencer's SystemVerilog, its self-checking bench, its reset test and the script that runs them |
| flow/ | the sequencer's Yosys script, the script that writes its kit-cell SPICE netlist, and the OpenROAD flow script with its configuration, SDC and timing scripts |
| layout/ | the Magic Tcl layout scripts of the bias, the core and the switches, their shared geometry helpers, and the script that reads their net capacitances |
| benches/ | ngspice decks of the sign-off rows, their post scripts under benches/post/, the model bench (model.py), block benches under benches/blocks/, the crossing corners that `make crossings` runs, and the own rows that `make outside-ci` runs |
| model/ | package nevbuf: measurement code, the amplifier model, the model bench and the noise integration |
| tests/ | pytest tests, their inputs in tests/cases/, planted faults in tests/faults/ |
| signoff/ | the macro's configuration (kind models), one configuration of kind analog for each drawn leaf, the locked limits files and the pending list |
| doc/ | datasheet, design review table, design failure notes, block bench and crossing records, and the PNG plots with the scripts that draw them |

## Running

You need the machine's EDA tools on PATH (ngspice, Yosys with read_slang, Magic, Netgen, KLayout, Icarus Verilog, OpenROAD), OpenROAD-flow-scripts in $FLOW_HOME and the SKY130 PDK in $PDK_ROOT. The sign-off command `signoff` is a tool this project needs and does not contain. Only a run that ends in SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is on the pending list.

Set up and run the main bench at the typical corner:

```
python3 -m pip install -r requirements.txt && make all
signoff sim signoff/nevbuf.toml settle --corner tt
```

Run the tests and the whole sign-off, as CI does:

```
make test
```

`make test` runs pytest, `make nets` and then `signoff run` on every configuration in signoff/. `make seq` synthesises the sequencer to sky130_fd_sc_hd cells and writes build/nevbuf_seq.spice, which the wake, supply and droop benches simulate at transistor level. `make layout` draws the bias, the core and the switches in batch Magic, each in a folder of its own, and writes build/layout/nevbuf_bias.gds, nevbuf_core.gds and nevbuf_pdsw.gds, and `make all` does both. `signoff sim ... --schematic` simulates the three leaves from their schematics instead of their extractions. `make crossings` runs the block benches once at the crossings of the ranges that the sign-off corners leave out, outside CI, and writes build/crossings.log, and `make crossings CROSSING_BENCHES=loopgain` runs the loop gain of both ranges alone. `make outside-ci` runs the four own rows that left CI to keep it within 30 minutes (range 1's settling over 40 seeds, and ready and vout through the supply steps) and writes build/outside_ci.log, and it exits with an error if any of them is missed. `python3 doc/plot_layout.py` draws the three layout plots again from those GDS files, and `make plots` runs doc/plot_curves.py, which simulates the loopgain, settle and wake benches with `signoff sim` (about 6 minutes) and draws the datasheet's five curves again. Its `--schematic` option is for trials, and the curves that it then draws name the option in their footer. `signoff sim signoff/nevbuf.toml model --corner tt` runs the model bench alone (about 1 minute), with `--at range=1 --at pin=1` in range 1 with the pin, and `python3 rtl/run_bench.py seq_bench --work DIR` and `python3 flow/seq_flow.py --work DIR` run the sequencer's bench and flow outside the sign-off.

Raw files are read with spicelib's RawRead, with checks of the declared point count, the flags and the variable table added on top, because spicelib accepts some damaged files without complaint.
