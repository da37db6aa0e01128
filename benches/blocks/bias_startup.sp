nevbuf_bias block bench: start-up from an enable step, the bias alone

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include circuits/nevbuf_bias.spice
.param vdd=1.8 range=0

* supplies
* The block has a source of its own, so that idd carries no bench current.
vdd vdd 0 {vdd}

* enable step at 0.5 us through its source impedance
ven enable 0 pwl(0 0 0.5u 0 0.502u {vdd})
ren enable en 1k

* range pin, static
vrange range_level 0 {range*vdd}
rrange range_level range 1k

xbias vdd 0 en range vbp vbn vbnc vbpc vbo range_n bias_ok nevbuf_bias

* the core's gate loads on the bias lines
* Small-signal capacitance that the extracted core puts on each line at its operating point at
* tt (a scratch AC run on build/extracted/nevbuf_core.spice at vin = 0.4 V): vbp 0.30 pF,
* vbn 10.07 pF, vbnc 0.19 pF, vbpc 0.15 pF, vbo 1.67 pF in range 0 and 3.90 pF in range 1. The
* switches' discharge sink adds a few fF to vbn. About 0.2 fF/um of metal 2 to the core is added.
cvbp vbp 0 0.32p
cvbn vbn 0 10.1p
cvbnc vbnc 0 0.2p
cvbpc vbpc 0 0.16p
cvbo vbo 0 {range > 0.5 ? 3.91p : 1.68p}
* bias_ok drives the switches' gates and the sequencer's reset, about 10 fF with the wire
cok bias_ok 0 10f

.options reltol=1e-4
.control
set num_threads=1
save v(vdd) v(en) v(bias_ok) v(vbp) v(vbn) v(vbnc) v(vbpc) v(vbo) i(vdd)
tran 1n 3u
let half = v(vdd)[0] / 2

* Preset every measure to -1, because a failed meas leaves its vector unchanged.
let t_en = -1
let t_ok = -1
meas tran t_en when v(en)=half rise=1
meas tran t_ok when v(bias_ok)=half rise=1

* each line's last crossing of a 2% band about its level at 3 us, and the latest of them
let missing = 0
let settle_ns = -1
foreach line vbp vbn vbnc vbpc vbo
  let final = v($line)[length(v($line)) - 1]
  let band = 0.02 * abs(final)
  let outside = abs(v($line) - final) gt band
  let t_out = -1
  let k = length(time) - 1
  while k > 0
    if outside[k] > 0.5
      let t_out = time[k]
      break
    end
    let k = k - 1
  end
  if t_out < 0
    echo "error: $line never left its band"
    let missing = missing + 1
  end
  let line_ns = (t_out - t_en) * 1e9
  echo "settle_ns_$line = $&line_ns"
  if line_ns > settle_ns
    let settle_ns = line_ns
  end
end

* supply current of the bias once started
let idd = -1
meas tran idd avg i(vdd) from=2.5u to=3u

foreach name t_en t_ok idd
  if $name eq -1
    echo "error: measure $name found nothing"
    let missing = missing + 1
  end
end
if missing > 0
  quit 1
end

let bias_ok_ns = (t_ok - t_en) * 1e9
let bias_idd_ua = -idd * 1e6
echo "bias_ok_ns = $&bias_ok_ns"
echo "lines_settle_ns = $&settle_ns"
echo "bias_idd_ua = $&bias_idd_ua"
.endc
.end
