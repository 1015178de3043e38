multivibrator swing and switching delay against sink current
.include $ROOT/ip/vfc_multivibrator.spice

.param range=0

vsupply vdd 0 {vdd}

* sinks, mirrored from the reference current
iref vdd mirror 40u
xdiode mirror mirror 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xsink_a sink_a mirror 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32
xsink_b sink_b mirror 0 0 sky130_fd_pr__nfet_01v8 w=30 l=1 nf=6 ad=4.35 as=5.8 pd=31.74 ps=42.32

* enable and range
venable enable_source 0 pwl(0 0 2n 0 3n {vdd})
renable enable_source en 1k
vslow slow_source 0 {range*vdd}
rslow slow_source slow 1k

xdut vdd 0 sink_a sink_b slow en drain_a drain_b vfc_multivibrator

* squarer inputs
cload_a drain_a 0 20f
cload_b drain_b 0 20f

.control
save v(sink_a) v(sink_b) v(drain_a) v(drain_b)
set points = ( 3 5 8 12 18 26 34 40 )

* fast range sweep
* the period guess is generous so that the third to eighth rising crossings fall inside every run
foreach ua $points
  let current = $ua * 1e-6
  let guess = 1 / (120e6 * sqrt($ua / 40))
  let tstop = 3n + 16 * guess
  let tmax = guess / 400
  alter iref dc = $&current
  tran $&tmax $&tstop 0 $&tmax

  let vdrain = v(drain_a) - v(drain_b)
  let vcap = v(sink_a) - v(sink_b)
  let start = 0
  let stop = 0
  meas tran start when vdrain=0 rise=3
  meas tran stop when vdrain=0 rise=8
  if stop <= start
    echo "error: no settled oscillation at $ua uA"
    quit 1
  end
  let period = (stop - start) / 5
  meas tran cap_high max vcap from=$&start to=$&stop
  meas tran cap_low min vcap from=$&start to=$&stop
  meas tran drain_high max v(drain_a) from=$&start to=$&stop
  meas tran drain_low min v(drain_a) from=$&start to=$&stop
  meas tran low_a min v(sink_a) from=$&start to=$&stop
  meas tran low_b min v(sink_b) from=$&start to=$&stop

  * slope of the middle half of a falling ramp
  let upper = cap_low + 0.75 * (cap_high - cap_low)
  let lower = cap_low + 0.25 * (cap_high - cap_low)
  let t_upper = 0
  let t_lower = 0
  meas tran t_upper when vcap=$&upper fall=1 td=$&start
  meas tran t_lower when vcap=$&lower fall=1 td=$&start
  if t_lower <= t_upper
    echo "error: no source ramp at $ua uA"
    quit 1
  end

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
  echo "core_mhz_is$ua = $&core_mhz"
  echo "swing_mv_is$ua = $&swing_mv"
  echo "drain_swing_mv_is$ua = $&drain_swing_mv"
  echo "drain_mid_v_is$ua = $&drain_mid_v"
  echo "source_low_v_is$ua = $&source_low_v"
  echo "cap_eff_ff_is$ua = $&cap_eff_ff"
  echo "delay_ns_is$ua = $&delay_ns"
  set core_$ua = $&core_mhz
  destroy all
end

* converter linearity, with f against sqrt(Is) as f against the input
compose overdrive values 5 8 12 18 26 34
let overdrive = sqrt(overdrive)
compose frequency values $core_5 $core_8 $core_12 $core_18 $core_26 $core_34
let x_mean = mean(overdrive)
let y_mean = mean(frequency)
let gain = mean((overdrive - x_mean) * (frequency - y_mean)) / mean((overdrive - x_mean) ^ 2)
let error = frequency - y_mean - gain * (overdrive - x_mean)
let error_pct = 100 * vecmax(abs(error)) / $core_40
echo "linearity_error_pct = $&error_pct"

* slow range at 10 and 90% of the span
alterparam range = 1
reset
save v(drain_a) v(drain_b)
foreach ua 5 34
  let current = $ua * 1e-6
  let guess = 1 / (12e6 * sqrt($ua / 40))
  let tstop = 3n + 16 * guess
  let tmax = guess / 400
  alter iref dc = $&current
  tran $&tmax $&tstop 0 $&tmax
  let vdrain = v(drain_a) - v(drain_b)
  let start = 0
  let stop = 0
  meas tran start when vdrain=0 rise=3
  meas tran stop when vdrain=0 rise=8
  if stop <= start
    echo "error: no settled oscillation at $ua uA, slow range"
    quit 1
  end
  let slow_mhz = 5e-6 / (stop - start)
  echo "slow_mhz_is$ua = $&slow_mhz"
  set slow_$ua = $&slow_mhz
  destroy all
end
let ratio = ($core_34 - $core_5) / ($slow_34 - $slow_5)
echo "gain_ratio = $&ratio"
.endc

.end
