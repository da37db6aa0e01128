* nevbuf_pdsw block bench

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/nevbuf_pdsw.spice

.param vdd=1.8

* supplies
* Give the block a source of its own so that idd carries no bench current.
Vdd vdd 0 {vdd}
Vprobe_supply probe_vdd 0 {vdd}

* block under test
Xpdsw vdd 0 en bias_ok vbn vout b vdd_seq rst_n unclamp_raw ready_raw ready nevbuf_pdsw

* drive the logic inputs through their source impedance
Ven en_src 0 PWL(0 {vdd} 104u {vdd} 104.002u 0 202u 0 202.002u {vdd})
Vbias_ok ok_src 0 PWL(0 {vdd} 4.5u {vdd} 4.502u 0 4.7u 0 4.702u {vdd}
+ 6.5u {vdd} 6.502u 0 9.5u 0 9.502u {vdd} 11u {vdd} 11.002u 0 102u 0 102.002u {vdd}
+ 104.02u {vdd} 104.022u 0 202.5u 0 202.502u {vdd})
Vrelease release_src 0 PWL(0 {vdd} 2u {vdd} 2.002u 0 4u 0 4.002u {vdd}
+ 197u {vdd} 197.002u {vdd/2} 201u {vdd/2} 201.002u 0)
Vready ready_src 0 PWL(0 {vdd} 1.4u {vdd} 1.402u 0 1.7u 0 1.702u {vdd}
+ 197u {vdd} 197.002u {vdd/2} 201u {vdd/2} 201.002u 0)
Ren en_src en 1k
Rbias_ok ok_src bias_ok 1k
Rrelease release_src release_drive 1k
Rready ready_src ready_drive 1k

* float the sequencer outputs while its domain is off
* The switches open as en falls and close again at mid-rail for the crowbar check.
Vconnect connect 0 PWL(0 1 104u 1 104.002u 0 197u 0 197.002u 1)
Srelease release_drive unclamp_raw connect 0 bench_switch
Sready ready_drive ready_raw connect 0 bench_switch
Rrelease_float unclamp_raw 0 100meg
Rready_float ready_raw 0 100meg
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12

* bias reference, shorted for the dead-bias case
Ivbn 0 vbn 6u
Xvbn vbn vbn 0 0 sky130_fd_pr__nfet_01v8 w=14 l=3 ad=4.06 as=4.06 pd=28.58 ps=28.58
Vdead dead 0 PWL(0 0 10.5u 0 10.502u 1 101u 1 101.002u 0)
Sdead vbn 0 dead 0 bench_switch

* first-stage pull-down on b, 60 uA while enabled
Isink_ref 0 sink_gate PWL(0 60u 104u 60u 104.002u 0 202u 0 202.002u 60u)
Xsink_ref sink_gate sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Rsink_bleed sink_gate 0 10meg
Vsink_meter b sink_drain 0
Xsink sink_drain sink_gate 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cb b 0 0.25p

* output load, precharged, with the off driver's leakage
Cout vout 0 20p
Idriver_leak 0 vout 100n
.ic v(vout)=0.65

* sequencer domain
* Each triangle carries 1.5 pC, six times the largest clock edge of the synthesised netlist.
Rseq vdd_seq 0 1meg
Cseq vdd_seq 0 0.5p
Iseq vdd_seq 0 PULSE(0 3m 0.2u 0.5n 0.5n 1p 31.25n 32)

* output loads
Rready_route ready ready_far 300
Cready ready_far 0 50f
Crst rst_n 0 20f

* static copy for the leakage and capacitance at vout and b
Xprobe probe_vdd 0 probe_vdd probe_vdd vbn probe_vout probe_b probe_seq probe_rst probe_vdd probe_vdd probe_ready nevbuf_pdsw
Vprobe_vout probe_vout 0 DC 0.65 AC 1
Vprobe_b probe_b 0 DC {vdd-0.8} AC 1
Rprobe_seq probe_seq 0 1meg

.control
set num_threads=1
save v(vdd) v(en) v(bias_ok) v(rst_n) v(vout) v(b) v(vdd_seq) v(ready) v(ready_far) v(ready_raw)
+ v(xpdsw.unclamp) i(Vdd) i(Vsink_meter) i(Vprobe_vout) i(Vprobe_b)

* measure the capacitance that the switches add to vout and b
echo "pdsw: ac at 1 MHz"
ac lin 1 1meg 1meg
let vout_cap_ff = abs(imag(i(Vprobe_vout))) / (2 * pi * 1e6) * 1e15
let b_cap_ff = abs(imag(i(Vprobe_b))) / (2 * pi * 1e6) * 1e15

echo "pdsw: transient to 203.5 us"
tran 5n 203.5u
let vout_cap_ff = ac1.vout_cap_ff
let b_cap_ff = ac1.b_cap_ff
let vsup = v(vdd)[0]
let half = vsup / 2

* Preset every measure to -1 because a failed meas leaves its vector unchanged.

* find the droop under the clock-edge load
let seq_min = -1
meas tran seq_min min v(vdd_seq) from=0.2u to=1.3u
let vdd_seq_droop_pct = (vsup - seq_min) / vsup * 100

* time ready through its isolation gate
let t_ready_raw_fall = -1
let t_ready_fall = -1
let t_ready_raw_rise = -1
let t_ready_rise = -1
meas tran t_ready_raw_fall when v(ready_raw)=half fall=1 td=1.3u
meas tran t_ready_fall when v(ready_far)=half fall=1 td=1.3u
meas tran t_ready_raw_rise when v(ready_raw)=half rise=1 td=1.3u
meas tran t_ready_rise when v(ready_far)=half rise=1 td=1.3u
let ready_fall_ns = (t_ready_fall - t_ready_raw_fall) * 1e9
let ready_rise_ns = (t_ready_rise - t_ready_raw_rise) * 1e9

* time the clamp from release low to vout under 1 mV
let t_release_fall = -1
let t_vout_clamped = -1
meas tran t_release_fall when v(xpdsw.unclamp)=half fall=1 td=1.9u
meas tran t_vout_clamped when v(vout)=1m fall=1 td=1.9u
let clamp_ns = (t_vout_clamped - t_release_fall) * 1e9

* read b and vout while clamped
let b_clamped = -1
let sink = -1
let vout_clamped = -1
meas tran b_clamped avg v(b) from=3.4u to=3.5u
meas tran sink avg i(Vsink_meter) from=3.4u to=3.5u
meas tran vout_clamped max v(vout) from=3.5u to=4u
let b_high_mv = (vsup - b_clamped) * 1e3
let b_sink_ua = sink * 1e6
let vout_clamped_mv = vout_clamped * 1e3

* find the lowest rst_n in a 200 ns dip of bias_ok
let dip_min_rst_n = -1
meas tran dip_min_rst_n min v(rst_n) from=4.5u to=6u

* time rst_n against bias_ok held low for 3 us
let t_ok_fall = -1
let t_hold_fall = -1
let t_ok_rise = -1
let t_rst_rise = -1
meas tran t_ok_fall when v(bias_ok)=half fall=1 td=6.4u
meas tran t_hold_fall when v(rst_n)=half fall=1 td=6.4u
meas tran t_ok_rise when v(bias_ok)=half rise=1 td=9.4u
meas tran t_rst_rise when v(rst_n)=half rise=1 td=9.4u
let rst_n_hold_ns = (t_hold_fall - t_ok_fall) * 1e9
let rst_n_rise_ns = (t_rst_rise - t_ok_rise) * 1e9

* find the supply current of the ramp and of the switching, above that before
let ramp_base = -1
let ramp_peak = -1
let trip_peak = -1
meas tran ramp_base avg i(Vdd) from=6.3u to=6.5u
let ramp_end = t_hold_fall - 20n
let trip_end = t_hold_fall + 20n
meas tran ramp_peak min i(Vdd) from=6.55u to=ramp_end
meas tran trip_peak min i(Vdd) from=ramp_end to=trip_end
let idd_ramp_ua = (ramp_base - ramp_peak) * 1e6
let idd_trip_ua = (ramp_base - trip_peak) * 1e6

* time rst_n with the bias dead
let t_dead_ok_fall = -1
let t_dead_fall = -1
meas tran t_dead_ok_fall when v(bias_ok)=half fall=1 td=10.9u
meas tran t_dead_fall when v(rst_n)=half fall=1 td=10.9u
let rst_n_dead_us = (t_dead_fall - t_dead_ok_fall) * 1e6

* time the outputs from en low
let t_en_fall = -1
let t_en_rst_fall = -1
let t_en_ready_fall = -1
let t_en_release_fall = -1
meas tran t_en_fall when v(en)=half fall=1 td=103.9u
meas tran t_en_rst_fall when v(rst_n)=half fall=1 td=103.9u
meas tran t_en_ready_fall when v(ready_far)=half fall=1 td=103.9u
meas tran t_en_release_fall when v(xpdsw.unclamp)=half fall=1 td=103.9u
let rst_n_fall_en_ns = (t_en_rst_fall - t_en_fall) * 1e9
let ready_fall_en_ns = (t_en_ready_fall - t_en_fall) * 1e9
let release_fall_en_ns = (t_en_release_fall - t_en_fall) * 1e9

* read the disabled block, sequencer outputs floating
* vdd_seq decays with a time constant near 12 us and the header's junction current follows it,
* so the window opens 91 us after en falls.
let idd_off = -1
let ready_off_v = -1
let release_off_v = -1
let rst_n_off_v = -1
let vdd_seq_off_v = -1
let vout_off = -1
meas tran idd_off avg i(Vdd) from=195u to=196u
meas tran ready_off_v max v(ready) from=195u to=196u
meas tran release_off_v max v(xpdsw.unclamp) from=195u to=196u
meas tran rst_n_off_v max v(rst_n) from=195u to=196u
meas tran vdd_seq_off_v max v(vdd_seq) from=195u to=196u
meas tran vout_off max v(vout) from=195u to=196u
let idd_off_na = -idd_off * 1e9
let vout_off_mv = vout_off * 1e3

* read it again with the sequencer outputs at mid-rail
let idd_mid = -1
let ready_mid_v = -1
meas tran idd_mid avg i(Vdd) from=199u to=200u
meas tran ready_mid_v max v(ready) from=199u to=200u
let idd_off_mid_na = -idd_mid * 1e9

* enable again with bias_ok still low
let t_en_rise = -1
let t_seq_up = -1
let rst_n_early_max_v = -1
let inrush = -1
let seq_target = 0.95 * vsup
meas tran t_en_rise when v(en)=half rise=1 td=201.9u
meas tran t_seq_up when v(vdd_seq)=seq_target rise=1 td=201.9u
meas tran rst_n_early_max_v max v(rst_n) from=202u to=202.49u
meas tran inrush min i(Vdd) from=202u to=202.49u
let vdd_seq_on_ns = (t_seq_up - t_en_rise) * 1e9
let idd_inrush_ma = -inrush * 1e3

* read the leakage of the clamp and the pull-up, both off
let clamp_leak = -1
let pull_up_leak = -1
meas tran clamp_leak avg i(Vprobe_vout) from=1u to=2u
meas tran pull_up_leak avg i(Vprobe_b) from=1u to=2u
let clamp_leak_na = abs(clamp_leak) * 1e9
let pull_up_leak_na = abs(pull_up_leak) * 1e9

* stop on any measure that found nothing
let missing = 0
foreach name seq_min t_ready_raw_fall t_ready_fall t_ready_raw_rise t_ready_rise t_release_fall t_vout_clamped
+ b_clamped sink vout_clamped dip_min_rst_n t_ok_fall t_hold_fall t_ok_rise t_rst_rise ramp_base ramp_peak trip_peak
+ t_dead_ok_fall t_dead_fall t_en_fall t_en_rst_fall t_en_ready_fall t_en_release_fall idd_off ready_off_v
+ release_off_v rst_n_off_v vdd_seq_off_v vout_off idd_mid ready_mid_v t_en_rise t_seq_up rst_n_early_max_v inrush
+ clamp_leak pull_up_leak
  if $name eq -1
    echo "error: measure $name found nothing"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

* report
echo "vout_cap_ff = $&vout_cap_ff"
echo "b_cap_ff = $&b_cap_ff"
echo "vdd_seq_droop_pct = $&vdd_seq_droop_pct"
echo "vdd_seq_on_ns = $&vdd_seq_on_ns"
echo "idd_inrush_ma = $&idd_inrush_ma"
echo "ready_fall_ns = $&ready_fall_ns"
echo "ready_rise_ns = $&ready_rise_ns"
echo "clamp_ns = $&clamp_ns"
echo "b_high_mv = $&b_high_mv"
echo "b_sink_ua = $&b_sink_ua"
echo "vout_clamped_mv = $&vout_clamped_mv"
echo "dip_min_rst_n = $&dip_min_rst_n"
echo "rst_n_hold_ns = $&rst_n_hold_ns"
echo "rst_n_rise_ns = $&rst_n_rise_ns"
echo "idd_ramp_ua = $&idd_ramp_ua"
echo "idd_trip_ua = $&idd_trip_ua"
echo "rst_n_dead_us = $&rst_n_dead_us"
echo "rst_n_fall_en_ns = $&rst_n_fall_en_ns"
echo "ready_fall_en_ns = $&ready_fall_en_ns"
echo "release_fall_en_ns = $&release_fall_en_ns"
echo "idd_off_na = $&idd_off_na"
echo "idd_off_mid_na = $&idd_off_mid_na"
echo "ready_off_v = $&ready_off_v"
echo "ready_mid_v = $&ready_mid_v"
echo "release_off_v = $&release_off_v"
echo "rst_n_off_v = $&rst_n_off_v"
echo "vdd_seq_off_v = $&vdd_seq_off_v"
echo "vout_off_mv = $&vout_off_mv"
echo "rst_n_early_max_v = $&rst_n_early_max_v"
echo "clamp_leak_na = $&clamp_leak_na"
echo "pull_up_leak_na = $&pull_up_leak_na"

* compare with the limits of the block
let failures = 0
let dip_margin_v = dip_min_rst_n - 0.9 * vsup
let k = 0
compose lower values 700 0
foreach name rst_n_hold_ns dip_margin_v
  let value = $name
  let limit = lower[k]
  if value < limit
    echo "out of range: $name = $&value, below $&limit"
    let failures = failures + 1
  end
  let k = k + 1
end
let k = 0
compose upper values 5 1000 50 1 50 5 80 5 5 5 10 10 0.1 0.1 0.1 0.1 1 0.1 5 20 200
foreach name vdd_seq_droop_pct clamp_ns b_high_mv vout_clamped_mv rst_n_rise_ns rst_n_fall_en_ns rst_n_dead_us
+ idd_ramp_ua ready_fall_en_ns release_fall_en_ns idd_off_na idd_off_mid_na ready_off_v ready_mid_v release_off_v
+ rst_n_off_v vout_off_mv rst_n_early_max_v clamp_leak_na b_cap_ff vout_cap_ff
  let value = $name
  let limit = upper[k]
  if value > limit
    echo "out of range: $name = $&value, above $&limit"
    let failures = failures + 1
  end
  let k = k + 1
end
echo "failures = $&failures"
.endc

.end
