multivibrator swing and switching delay against sink current
.include $ROOT/ip/vfc.spice
.include $ROOT/ip/vfc_pair.spice
.include $ROOT/ip/vfc_multivibrator.spice
.include $ROOT/ip/vfc_wellbias.spice

.param range=0

vsupply vdd 0 {vdd}

* sinks, mirrored from the reference current
iref vdd mirror 40u
xdiode mirror mirror 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xsink_a sink_a mirror 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32
xsink_b sink_b mirror 0 0 sky130_fd_pr__nfet_01v8 w=60 l=1 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* enable and range
venable enable_source 0 pwl(0 0 2n 0 3n {vdd})
renable enable_source run 50
vslow slow_source 0 {range*vdd}
rslow slow_source slow 50

xdut vdd 0 sink_a sink_b slow run load_well drain_a drain_b vfc_multivibrator
xwellbias vdd 0 load_well vfc_wellbias

* the output stage as the drain load, and the wiring of the drawn core
xoutput vdd 0 drain_a drain_b run output_run fout vfc_output
cload fout 0 100f
cwire_a drain_a 0 17f
cwire_b drain_b 0 17f
cwire_drains drain_a drain_b 3f
cwire_sink_a sink_a 0 29f
cwire_sink_b sink_b 0 29f
cwire_sinks sink_a sink_b 7f

* shifter and pair at full-scale input, with their sinks held where the multivibrator puts them
vfull full_source 0 {vin_min + 0.5}
vbottom bottom_probe 0 {vin_min}
rfull full_source full_in 1k
xfull_shifter vdd 0 full_in full_vg vfc_shifter
xfull_pair vdd 0 full_vg full_a full_b vfc_pair
vfull_a full_a 0 0.3
vfull_b full_b 0 0.3

.control
set num_threads=1
op
let aid_tail_ua = 1e6 * @m.xdut.xaid_tail.msky130_fd_pr__nfet_01v8[id]
echo "aid_tail_ua = $&aid_tail_ua"

* sink currents of the pair over the span, in tenths
let bottom = v(bottom_probe)
let top = bottom + 0.5001
dc vfull $&bottom $&top 0.05
let span_ua = -1e6 * i(vfull_a)
let k = 0
while k < 11
  let value = span_ua[k]
  set span_$&k = $&value
  let k = k + 1
end
echo "fullscale_ua = $span_10"
destroy all

save v(sink_a) v(sink_b) v(drain_a) v(drain_b)
set points = ( 4 6 9 13 18 25 32 40 )
set span_points = ( $span_1 $span_2 $span_3 $span_4 $span_5 $span_6 $span_7 $span_8 $span_9 $span_10 )
set stopped = 0

* fast range, fixed currents and then the pair's currents over the span
* figures come from the twelfth to seventeenth rising crossings, late enough that a
* ringing that decays after run rises is not taken for an oscillation
set index = 0
foreach ua $points $span_points
  let count = $index + 1
  set index = $&count
  if $index > 8
    let count = $index - 8
    set label = span$&count
  else
    set label = is$ua
  end
  let current = $ua * 1e-6
  * the window is set from the frequency that the low currents reach in weak inversion,
  * which falls faster than the square root
  let guess = 1 / (100e6 * ($ua / 40) ^ 0.75)
  let tstop = 3n + 24 * guess
  let tmax = guess / 400
  alter iref dc = $&current
  tran $&tmax $&tstop 0 $&tmax

  let vdrain = v(drain_a) - v(drain_b)
  let vcap = v(sink_a) - v(sink_b)
  let start = 0
  let stop = 0
  meas tran start when vdrain=0 rise=12
  meas tran stop when vdrain=0 rise=17
  let runs = 1
  if stop <= start
    let runs = 0
  end
  if runs > 0
    let period = (stop - start) / 5
    meas tran cap_high max vcap from=$&start to=$&stop
    meas tran cap_low min vcap from=$&start to=$&stop
    meas tran drain_high max v(drain_a) from=$&start to=$&stop
    meas tran drain_low min v(drain_a) from=$&start to=$&stop
    meas tran low_a min v(sink_a) from=$&start to=$&stop
    meas tran low_b min v(sink_b) from=$&start to=$&stop
    if drain_high - drain_low < 0.02
      let runs = 0
    end

    * slope of the middle half of a falling ramp
    let upper = cap_low + 0.75 * (cap_high - cap_low)
    let lower = cap_low + 0.25 * (cap_high - cap_low)
    let t_upper = 0
    let t_lower = 0
    meas tran t_upper when vcap=$&upper fall=1 td=$&start
    meas tran t_lower when vcap=$&lower fall=1 td=$&start
    if t_lower <= t_upper
      let runs = 0
    end
  end
  if runs > 0
    let swing = (cap_high - cap_low) / 2
    let capacitance = current * (t_lower - t_upper) / (upper - lower)
    let delay = period - 4 * capacitance * swing / current
    let core_mhz = 1e-6 / period
    let swing_mv = 1e3 * swing
    let drain_swing_mv = 1e3 * (drain_high - drain_low)
    let drain_mid_v = (drain_high + drain_low) / 2
    let source_low_v = min(low_a, low_b)
    let cap_eff_ff = 1e15 * capacitance
    let delay_ns = 1e9 * delay
    echo "core_mhz_$label = $&core_mhz"
    echo "swing_mv_$label = $&swing_mv"
    echo "drain_swing_mv_$label = $&drain_swing_mv"
    echo "drain_mid_v_$label = $&drain_mid_v"
    echo "source_low_v_$label = $&source_low_v"
    echo "cap_eff_ff_$label = $&cap_eff_ff"
    echo "delay_ns_$label = $&delay_ns"
    set core_$label = $&core_mhz
  else
    echo "core_mhz_$label = 0"
    set core_$label = 0
    let count = $stopped + 1
    set stopped = $&count
  end
  destroy all
end
echo "stopped_points = $stopped"

* converter linearity over 10 to 90% of the span, fast range
compose share values 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9
compose frequency values $core_span1 $core_span2 $core_span3 $core_span4 $core_span5 $core_span6 $core_span7 $core_span8 $core_span9
let x_mean = mean(share)
let y_mean = mean(frequency)
let gain = mean((share - x_mean) * (frequency - y_mean)) / mean((share - x_mean) ^ 2)
let error = frequency - y_mean - gain * (share - x_mean)
echo "fullscale_core_mhz = $core_span10"
if $core_span10 > 0
  let error_pct = 100 * vecmax(abs(error)) / $core_span10
  echo "span_error_pct = $&error_pct"
end

* f against sqrt(Is) as f against the input, fixed currents
compose overdrive values 6 9 13 18 25 32
let overdrive = sqrt(overdrive)
compose frequency values $core_is6 $core_is9 $core_is13 $core_is18 $core_is25 $core_is32
let x_mean = mean(overdrive)
let y_mean = mean(frequency)
let gain = mean((overdrive - x_mean) * (frequency - y_mean)) / mean((overdrive - x_mean) ^ 2)
let error = frequency - y_mean - gain * (overdrive - x_mean)
if $core_is40 > 0
  let error_pct = 100 * vecmax(abs(error)) / $core_is40
  echo "linearity_error_pct = $&error_pct"
end

* slow range at 6 and 32 uA
alterparam range = 1
reset
save v(drain_a) v(drain_b)
foreach ua 6 32
  let current = $ua * 1e-6
  let guess = 1 / (10e6 * sqrt($ua / 40))
  let tstop = 3n + 24 * guess
  let tmax = guess / 400
  alter iref dc = $&current
  tran $&tmax $&tstop 0 $&tmax
  let vdrain = v(drain_a) - v(drain_b)
  let start = 0
  let stop = 0
  meas tran start when vdrain=0 rise=12
  meas tran stop when vdrain=0 rise=17
  if stop <= start
    echo "slow_mhz_is$ua = 0"
    set slow_$ua = 0
  else
    let slow_mhz = 5e-6 / (stop - start)
    echo "slow_mhz_is$ua = $&slow_mhz"
    set slow_$ua = $&slow_mhz
  end
  destroy all
end
if $slow_32 > $slow_6
  let ratio = ($core_is32 - $core_is6) / ($slow_32 - $slow_6)
  echo "gain_ratio = $&ratio"
end
.endc

.end
