noise of the charging current and of the switching threshold, for a period jitter estimate
.include $ROOT/ip/vfc.spice
.include $ROOT/ip/vfc_pair.spice

.param share=0

* klu breaks .noise, so the sparse solver is asked for by name
.option sparse

vsupply vdd 0 {vdd}

* shifter and pair, the sink current sensed by a noiseless ccvs in volts per ampere
vsource source 0 dc {vin_min + 0.5 * share} ac 1
rsource source vin 1k
xshifter vdd 0 vin vg vfc_shifter
xpair vdd 0 vg sink_a sink_b vfc_pair
vsink_a sink_a 0 0.3
vsink_b sink_b 0 0.3
hsense sink_noise 0 vsink_a 1

* one load at twice the sink current plus an aid tail of 15 ua, the on side of a half
* period, with the off driver's and the aid's gates and the drawn wiring on its drain.
* the current is set after the operating point of the pair.
xload drain drain vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=8 ad=2.32 as=2.9 pd=18.32 ps=22.9
iload drain 0 100u
xoff_driver off_drain drain off_source off_source sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8 ad=5.8 as=7.25 pd=42.32 ps=52.9
voff_drain off_drain 0 {vdd}
voff_source off_source 0 0.3
xaid aid_drain drain aid_source 0 sky130_fd_pr__nfet_01v8_lvt w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
vaid_drain aid_drain 0 {vdd}
vaid_source aid_source 0 0.1
cwire drain 0 20f

* timing capacitance of each range, read by a small ac current
vfast_probe fast 0 dc 0 ac 1
xfast1 fast 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xfast2 fast 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xfast3 fast 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3
xfast4 fast 0 sky130_fd_pr__cap_mim_m3_1 w=5.3 l=5.3

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

ac lin 1 1meg 1meg
let fast_ff = 1e15 * abs(imag(i(vfast_probe))) / (2 * pi * 1e6)
echo "fast_ff = $&fast_ff"

* bottom and top of the span, fast range
foreach point 0 1
  alterparam share = $point
  reset
  op
  let is_ua = -1e6 * i(vsink_a)
  echo "is_ua_$point = $&is_ua"
  let load_current = 2 * is_ua * 1e-6 + 15e-6
  alter iload dc = $&load_current
  op
  let drain_v = v(drain)
  echo "load_drain_v_$point = $&drain_v"

  * from 10 khz, a gate of 100 us, to 100 ghz
  noise v(sink_noise) vsource dec 20 10k 100g 1
  let current_rms_na = 1e9 * onoise_total
  echo "current_rms_na_$point = $&current_rms_na"

  * share of the shifter's bias resistor, body and heads
  let body = onoise_total_r.xshifter.xres.x0.rbody
  let head = onoise_total_r.xshifter.xres.x0.rhead
  let resistor_rms_na = 1e9 * sqrt(body * body + head * head)
  echo "bias_resistor_rms_na_$point = $&resistor_rms_na"
  setplot previous
  wrdata current_noise_$point onoise_spectrum

  noise v(drain) vsource dec 20 10k 100g
  let threshold_rms_uv = 1e6 * onoise_total
  echo "threshold_rms_uv_$point = $&threshold_rms_uv"
end
.endc
.end
