* nevbuf constant-gm bias

.subckt nevbuf_bias vdd vss en vbp vbn vbnc vbpc vbo bias_ok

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
xrb nr vss vss sky130_fd_pr__res_high_po w=1.41 l=55

* supply coupling of vbp
* 0.5 pF, about half of vbp's gate load, holds the PMOS V_SG through a fast supply step
xcvbp vbp vdd sky130_fd_pr__cap_mim_m3_1 w=15.6 l=15.6

* sink gate line
* its own two-unit diode, so the 10 pF of sink gates settle with C/g_m outside the loop
xmp6 vbn vbp vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=1 nf=2 ad=2.32 as=4.64 pd=0.58 ps=17.16
xmn6 vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=28 l=4 nf=2 ad=4.06 as=8.12 pd=0.58 ps=29.16

* cascode gate, replica of M_B fingers above I R_c
* Four units at a quarter of the resistance keep node A where one unit put it and make the
* line four times stiffer, so R_c and the 2 pF below charge in about 27 ns at tt.
xmp3 vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ four PMOS units, 18 uA
xmn3 vbnc vbnc nc vss sky130_fd_pr__nfet_01v8 w=32 l=0.55 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74 $ four 8/0.55 fingers of M_B at 4.5 uA each
* R_c puts node A near 0.28 V at tt, clear of the sinks' V_DS,sat, and tracks it with temperature
xrc nc vss vss sky130_fd_pr__res_high_po w=0.69 l=33
* 2 pF holds the line against the kick through the cascode gates, which would otherwise
* recover through R_c and leave a slow tail in the settling
xcnc nc vss sky130_fd_pr__cap_mim_m3_1 w=31.2 l=31.2

* output sink gate
* 1.5 units, 6.75 uA
xmp4 vbo vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* one 20 um finger of the sink's thirty
xmn4 vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* mirror cascode gate, replica of one cascode finger below I R_p
* two sink units, 9 uA; R_p leaves the mirror 0.1 V of margin at ss_cold and puts vbpc near
* 0.14 V there, still above the sink's V_DS,sat
xrp vdd pc vdd sky130_fd_pr__res_high_po w=0.69 l=85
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
* the kick pulls vbp down; the booster, four units from vbp, helps charge the sink gates
xsu1 vbp det su vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/1 pulls vbp down in tens of ns
xsu2 su en vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xsu1
* kick gate, a NAND of en and det, sized as the bias_ok NAND
xkp1 kickb en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkp2 kickb det vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xkn1 kickb en km vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xkn2 km det vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xbst bst vbp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=1 nf=4 ad=4.64 as=6.96 pd=1.16 ps=17.74
xbstsw vbn kickb bst vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, wide enough to drop little of the boost

* power-down pulls every bias line to its off rail, and det high so that each enable
* starts with the kick on
xpdp vbp en vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ L = 0.5, so it leaks little into vbp while enabled
xpdl nl enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small, only holds nodes that carry no current
xpdn vbn enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpdl
xpdc vbnc enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpdl
xpdo vbo enb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpdl
xpdd det en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.5, off while enabled
xpdpc vbpc en vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as xpdd

.ends nevbuf_bias
