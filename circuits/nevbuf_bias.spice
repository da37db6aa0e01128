* nevbuf constant-gm bias

.subckt nevbuf_bias vdd vss en range vbp vbn vbnc vbpc vbo range_n bias_ok

* enable inverter
* L = 0.5 in every always-on gate; an L = 0.15 PMOS leaks 50 nA/um at ff_hot
xeninvp enb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xeninvn enb en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* beta multiplier, 4.5 uA a branch
* PMOS unit 8/1 and NMOS unit 14/4 are single fingers of the sources they feed
xmp1 nl vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmn1 nl nl vss vss sky130_fd_pr__nfet_01v8 w=14 l=4 ad=4.06 as=4.06 pd=28.58 ps=28.58
* K = 4 against xmn1
xmn2 vbp nl nr vss sky130_fd_pr__nfet_01v8 w=56 l=4 nf=4 ad=8.12 as=12.18 pd=1.16 ps=29.74
* R_b sets 4.5 uA at tt
xrb nr vss vss sky130_fd_pr__res_high_po_1p41 l=55

* supply coupling of vbp
* 0.5 pF, about half of vbp's gate load, holds the PMOS V_SG through a fast supply step
xcvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* sink gate line
* A six-unit diode of its own keeps the 15 pF of sink gates outside the loop and brings them
* back from the start-up pre-charge three times faster than two units did.
xmp6 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1 nf=6 ad=6.96 as=9.28 pd=1.74 ps=18.32
xmn6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=84 l=4 nf=6 ad=12.18 as=16.24 pd=1.74 ps=30.32

* cascode gate, replica of M_B fingers above I R_c
* Four units at a quarter of the resistance keep node A where one unit put it and make the
* line four times stiffer.
xmp3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ four PMOS units, 18 uA
xmn3 vbnc vbnc nc vss sky130_fd_pr__nfet_01v8 w=32 l=0.55 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ four 8/0.55 fingers of M_B at 4.5 uA each
* R_c puts node A near 0.28 V at tt, clear of the sinks' V_DS,sat, and tracks it with temperature
xrc nc vss vss sky130_fd_pr__res_high_po_0p69 l=33
* 2.8 pF holds the line against the kick through the cascode gates, which would otherwise
* recover through R_c and leave a slow tail in the settling
* It also sets the wake-up ramp. Node A follows nc, which charges from the replica current
* through R_c once the hold lets go, so vbnc comes within 2% of its final level 98 to 156 ns
* after bias_ok, and node A moves slowly enough for the clamps to hold vout.
* Two units of 26.375 um keep the area of one 37.3 um plate, which the MIM generator cannot draw
* over 30 um; their extra edge adds about 0.4%.
xcnc1 nc vss sky130_fd_pr__cap_mim_m3_1 w=26.375 l=26.375
xcnc2 nc vss sky130_fd_pr__cap_mim_m3_1 w=26.375 l=26.375

* hold the cascode gates at vss until bias_ok
* M_B stays off while the start-up kick runs, so node B's pull-up cannot lift node A. Its
* gate is okb, so it also holds the line while disabled.
xhold vbnc okb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ sinks the replica's kicked current with vbnc under 0.1 V

* output sink gate
* 1.5 units, 6.75 uA
xmp4 vbo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* one 20 um finger of the sink's thirty
xmn4 vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* output sink gate unit of range 1
* Two PMOS units into 4/3 of a sink finger give the forty fingers of the second segment the
* density of the first, and keep the line as stiff against their gate load.
xmp4r vbo_r vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
xmp4r_sw vbo range_n vbo_r vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drops under 10 mV at 9 uA
xmn4r vbo vbo vbo_s vss sky130_fd_pr__nfet_01v8 w=26.67 l=0.5 ad=7.734 as=7.734 pd=53.92 ps=53.92
xmn4r_sw vbo_s range vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ a few mV at 9 uA, under 2% of the diode's current

* range inverter
* L = 0.5, as in every always-on gate; the range pin is static while enabled
xrangep range_n range vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrangen range_n range vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* mirror cascode gate, replica of one cascode finger below I R_p
* two sink units, 9 uA; R_p leaves the mirror 0.1 V of margin at ss_cold and puts vbpc near
* 0.14 V there, still above the sink's V_DS,sat
xrp vdd pc vdd sky130_fd_pr__res_high_po_0p69 l=85
xmpc vbpc vbpc pc vdd sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ one 12/0.5 finger of the cascodes
xmnpc vbpc vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=2 ad=4.06 as=8.12 pd=0.58 ps=29.16 $ two units, as xmn6

* current detector
* det stays high while the K = 4 side still draws over 1.5 times the diode's current, which
* holds until the loop is near its final point; det low is the bias good
xmp5 det vbp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ one PMOS unit
* 1.5 NMOS units
xmn5 det nl vss vss sky130_fd_pr__nfet_01v8 w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58
* about 0.3 uA, so det reads high in the zero-current state
xdetup det enb vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* detector inverter
* small, as it drives only gates; L = 0.5 for leakage as above
xdetp detb det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdetn detb det vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* bias_ok = en and not det
* small NAND with its series NMOS twice as wide; the output inverter doubled, as it drives the wire
xokp1 okb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokp2 okb detb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xokn1 okb en okm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xokn2 okm detb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xoutp bias_ok okb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoutn bias_ok okb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* start-up, on while enabled and det is high
xsu1 vbp det su vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/1 pulls vbp down in tens of ns
xsu2 su en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsu1
* kick gate, a NAND of en and det, sized as the bias_ok NAND
xkp1 kickb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp2 kickb det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn1 kickb en km vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkn2 km det vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* kick, the inverse of kickb, for the NMOS switches; small, as it drives only gates
xkinvp kick kickb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkinvn kick kickb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* floor of the kick
* Sixteen units mirror vbp into the kick node while kicking. As vbp falls they take over the
* current of xsu2 from xsu1, so the kick stops with vbp near its final level. Pulled against
* xmp2 alone, vbp fell to 3 to 6 times the unit current and took 200 ns to come back, with vbnc,
* nc and vbn overshooting behind it. Their current returns to su and not to vbp, so they never
* share the loop's current, which gave the loop a second operating point near 0.6 uA.
xtdp tdp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=128 l=1 nf=16 ad=18.56 as=20.88 pd=4.64 ps=21.22
xtdpsw su kickb tdp vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, wide enough to drop little

* booster of the loop node
* Four units from vbp charge nl's 3 pF of gates, and four matched diodes hold nl at the unit
* current density meanwhile, so nl neither lags the kick nor overshoots it.
xbst bst vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xbstsw nl kickb bst vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, wide enough to drop little of the boost
xntdsw nl kick ntd vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide, so the diode sets nl
xntd ntd ntd vss vss sky130_fd_pr__nfet_01v8 w=14 l=1 nf=4 ad=2.03 as=3.045 pd=1.16 ps=8.74 $ four units at the W/L of xmn1 and a quarter of its area

* pre-charge of the sink gates
* The tail turns on about 30 ns after en, and its current runs into node A once a2 is full.
* The sinks must conduct by then, so vbn is charged from vdd and held near its final level by a
* short diode while kicking.
xpre vbn kickb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ charges vbn in about 40 ns at tt; faster couples node A onto vout
xtdio vbn vbn td vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ puts vbn 0.03 to 0.09 V above its final level
xtdsw td kick vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ wide, so the diode sets vbn

* pre-charge of the output sink gate
* The output sink then holds vout at vss with tens of ohms before node A moves. xmn4 is its
* own limiting diode.
xpreo vbo kickb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, so vbo rises over about 50 ns and its channel charge leaves little on vout

* power-down pulls every bias line to its off rail, and det high so that each enable
* starts with the kick on
xpdp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L = 0.5, so it leaks little into vbp while enabled
xpdl nl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds nodes that carry no current
xpdn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpdl
xpdo vbo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpdl
xpdd det en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.5, off while enabled
xpdpc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpdd

.ends nevbuf_bias
