* nevbuf_seq kit cells at transistor level

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include $ROOT/build/nevbuf_seq.spice

.param vdd=1.8

* The reset current reads about 20% high with the default tolerance and trapezoidal steps.
* reltol=1e-4 with gear agrees with reltol=1e-5 within 1%, so both are set here.
.option reltol=1e-4 method=gear

* supplies, one per instance
Vdd1 vdd_n1 0 {vdd}
Vdd4 vdd_n4 0 {vdd}
Vdd16 vdd_n16 0 {vdd}
Vtie tie_hi 0 {vdd}

* 16 MHz clock and reset, through their source impedance
Vclk clk_src 0 PULSE(0 {vdd} 10n 1n 1n 30.25n 62.5n)
Vrst_early rst_early 0 PWL(0 0 100n 0 101n {vdd})
Vrst_late rst_late 0 PWL(0 0 1100n 0 1101n {vdd})
Rclk1 clk_src clk_n1 1k
Rclk4 clk_src clk_n4 1k
Rclk16 clk_src clk_n16 1k
Rrst1 rst_early rst_n1 1k
Rrst4 rst_late rst_n4 1k
Rrst16 rst_early rst_n16 1k

* count = 1
Rc10 tie_hi c1_0 10k
Rc11 c1_1 0 10k
Rc12 c1_2 0 10k
Rc13 c1_3 0 10k
Xn1 clk_n1 rst_n1 c1_0 c1_1 c1_2 c1_3 unclamp_n1 ready_n1 vdd_n1 0 nevbuf_seq
Crel1 unclamp_n1 0 10f
Crdy1 ready_n1 0 10f

* count = 4, held in reset until 1.1 us for the reset current
Rc40 c4_0 0 10k
Rc41 c4_1 0 10k
Rc42 tie_hi c4_2 10k
Rc43 c4_3 0 10k
Xn4 clk_n4 rst_n4 c4_0 c4_1 c4_2 c4_3 unclamp_n4 ready_n4 vdd_n4 0 nevbuf_seq
Crel4 unclamp_n4 0 10f
Crdy4 ready_n4 0 10f

* count = 0, which reads as 16
Rc160 c16_0 0 10k
Rc161 c16_1 0 10k
Rc162 c16_2 0 10k
Rc163 c16_3 0 10k
Xn16 clk_n16 rst_n16 c16_0 c16_1 c16_2 c16_3 unclamp_n16 ready_n16 vdd_n16 0 nevbuf_seq
Crel16 unclamp_n16 0 10f
Crdy16 ready_n16 0 10f

.control
set num_threads=1
save v(rst_n1) v(rst_n4) v(unclamp_n1) v(ready_n1) v(unclamp_n4) v(ready_n4) v(unclamp_n16) v(ready_n16) i(Vdd1) i(Vdd4)
tran 1n 1850n

* stop if the transient ended early
let stop_time = time[length(time) - 1]
if stop_time < 1.849e-6
  echo error: the transient stopped at $&stop_time s
  quit 1
end

* find the reset release and each output edge
* Preset every result to an impossible value because a failed meas leaves its vector unchanged.
let period = 62.5e-9
let half = 0.9
let t_rst_early = -1
let t_rst_late = -1
let t_unclamp_n1 = -1
let t_ready_n1 = -1
let t_unclamp_n4 = -1
let t_ready_n4 = -1
let t_unclamp_n16 = -1
let t_ready_n16 = -1
let idd_reset = 1
let idd_on = 1
meas tran t_rst_early when v(rst_n1)=half rise=1
meas tran t_rst_late when v(rst_n4)=half rise=1
meas tran t_unclamp_n1 when v(unclamp_n1)=half rise=1
meas tran t_ready_n1 when v(ready_n1)=half rise=1
meas tran t_unclamp_n4 when v(unclamp_n4)=half rise=1
meas tran t_ready_n4 when v(ready_n4)=half rise=1
meas tran t_unclamp_n16 when v(unclamp_n16)=half rise=1
meas tran t_ready_n16 when v(ready_n16)=half rise=1

* stop on any edge that was not found
let earliest = t_rst_early
foreach edge t_rst_late t_unclamp_n1 t_ready_n1 t_unclamp_n4 t_ready_n4 t_unclamp_n16 t_ready_n16
  if $edge < earliest
    let earliest = $edge
  end
end
if earliest < 0
  echo error: a measured edge is missing
  quit 1
end

* count cycles from the reset release
* Each rst_n crosses mid-supply 35 ns before a clock edge, so rounding up counts the edges.
let release_cycles_N1 = ceil((t_unclamp_n1 - t_rst_early) / period)
let ready_cycles_N1 = ceil((t_ready_n1 - t_rst_early) / period)
let release_cycles_N4 = ceil((t_unclamp_n4 - t_rst_late) / period)
let ready_cycles_N4 = ceil((t_ready_n4 - t_rst_late) / period)
let release_cycles_N16 = ceil((t_unclamp_n16 - t_rst_early) / period)
let ready_cycles_N16 = ceil((t_ready_n16 - t_rst_early) / period)

* average the supply over 16 periods, in reset (count = 4) and with ready high (count = 1)
meas tran idd_reset avg i(Vdd4) from=35n to=1035n
meas tran idd_on avg i(Vdd1) from=700n to=1700n
if idd_reset > 0 | idd_on > 0
  echo error: a supply current was not measured
  quit 1
end
let idd_seq_reset_ua = -idd_reset * 1e6
let idd_seq_on_ua = -idd_on * 1e6

* check that ready came before the on-current window
if t_ready_n1 > 0.7e-6
  echo error: ready of count = 1 came after the on-current window
  quit 1
end

echo "release_cycles_N1 = $&release_cycles_N1"
echo "ready_cycles_N1 = $&ready_cycles_N1"
echo "release_cycles_N4 = $&release_cycles_N4"
echo "ready_cycles_N4 = $&ready_cycles_N4"
echo "release_cycles_N16 = $&release_cycles_N16"
echo "ready_cycles_N16 = $&ready_cycles_N16"
echo "idd_seq_reset_ua = $&idd_seq_reset_ua"
echo "idd_seq_on_ua = $&idd_seq_on_ua"
.endc

.end
