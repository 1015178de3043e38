vfc_output squarer, divider and buffer against a drain-pair stimulus

* common mode and fast core rate follow the supply of the corner
.param cm = {vdd < 1.7 ? 0.65 : (vdd > 1.9 ? 1.25 : 1.0)}
.param fast = {vdd < 1.7 ? 176e6 : (vdd > 1.9 ? 600e6 : 350e6)}
.param rate_select = 1
.param rate = {rate_select > 0.5 ? fast : 100e6}
.param swing = 0.2
.param period = {1 / rate}
.param edge = {0.1 * period}
.param enable_time = 20n

vsup vdd 0 {vdd}

* parameter values read back in .control
vrate rate_probe 0 {rate}
vcm cm_probe 0 {cm}

* differential drain pair through the diode-load impedance
vsource_a source_a 0 pulse({cm - swing / 4} {cm + swing / 4} 1n {edge} {edge} {period / 2 - edge} {period})
vsource_b source_b 0 pulse({cm + swing / 4} {cm - swing / 4} 1n {edge} {edge} {period / 2 - edge} {period})
rsource_a source_a drain_a 5k
rsource_b source_b drain_b 5k

ven en_source 0 pulse(0 {vdd} {enable_time} 1n 1n 1 2)
ren en_source en 50

xdut vdd 0 drain_a drain_b en run fout vfc_output
* the core's clamp gates and wiring
crun run 0 20f
cload fout 0 100f

.control
set num_threads=1
save v(fout) v(vdd) i(vsup) v(rate_probe) v(cm_probe)
* small swing only at the slow rate, where the converter produces it
foreach case 1 2 3
  if $case = 1
    set label = slow_small
    alterparam rate_select = 0
    alterparam swing = 0.05
    set stop = 230n
  end
  if $case = 2
    set label = slow_large
    alterparam rate_select = 0
    alterparam swing = 0.2
    set stop = 230n
  end
  if $case = 3
    set label = fast_large
    alterparam rate_select = 1
    alterparam swing = 0.2
    set stop = 150n
  end
  reset
  tran 5p $stop

  let rate = v(rate_probe)[0]
  let threshold = v(vdd)[0] / 2
  let settle = 20n + 4 / rate

  * while en is low
  let time_low = time gt 2n and time lt 20n
  let state = v(fout) gt threshold
  let points = length(state)
  let steps = state[1,points - 1] - state[0,points - 2]
  let window = time_low[1,points - 1]
  let edges_low = mean(abs(steps) * window) * (points - 1)
  let level_low = vecmax(v(fout) * time_low)

  * running
  let rise1 = -1
  let fall1 = -1
  let rise2 = -1
  let rise5 = -1
  let high = -1
  let low = -1
  let current = 1
  meas tran rise1 when v(fout)=$&threshold rise=1 td=$&settle
  meas tran fall1 when v(fout)=$&threshold fall=1 td=$&rise1
  meas tran rise2 when v(fout)=$&threshold rise=1 td=$&fall1
  meas tran rise5 when v(fout)=$&threshold rise=4 td=$&rise1
  if rise1 > 0 and fall1 > 0 and rise2 > 0 and rise5 > 0
    let frequency = 4 / (rise5 - rise1)
    let duty = 100 * (fall1 - rise1) / (rise2 - rise1)
    let middle_high = (rise1 + fall1) / 2
    let middle_low = (fall1 + rise2) / 2
    meas tran high find v(fout) at=$&middle_high
    meas tran low find v(fout) at=$&middle_low
    meas tran current avg i(vsup) from=$&rise1 to=$&rise5
  else
    let frequency = 0
    let duty = 0
    let high = 0
    let low = 0
    let current = 0
  end

  let core = rate / 1e6
  let frequency = frequency / 1e6
  let current = -1e6 * current
  echo "{$label}_core_mhz = $&core"
  echo "{$label}_fout_mhz = $&frequency"
  echo "{$label}_duty_pct = $&duty"
  echo "{$label}_high_v = $&high"
  echo "{$label}_low_v = $&low"
  echo "{$label}_supply_ua = $&current"
  echo "{$label}_disabled_edges = $&edges_low"
  echo "{$label}_disabled_max_v = $&level_low"
end

let common_mode = v(cm_probe)[0]
echo "common_mode_v = $&common_mode"
.endc

.end
