shifter and square-law pair, sink current against input
.include $ROOT/ip/vfc.spice
.include $ROOT/ip/vfc_pair.spice

vsupply vdd 0 {vdd}
vsource base 0 {vin_min}
vstep source base 0
rsource source vin 1k
xshifter vdd 0 vin vg vfc_shifter
xpair vdd 0 vg sink_a sink_b vfc_pair

* multivibrator sources held at a typical level
vsink_a sink_a 0 0.3
vsink_b sink_b 0 0.3

.control
save v(vin) v(vg) i(vsupply) i(vsource) i(vsink_a) i(vsink_b)
+ @m.xpair.xa1.msky130_fd_pr__nfet_01v8[vth] @m.xpair.xa1.msky130_fd_pr__nfet_01v8[vgs]
+ @m.xpair.xa1.msky130_fd_pr__nfet_01v8[vds] @m.xpair.xa1.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xpair.xsink_a.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xshifter.xsource.msky130_fd_pr__pfet_01v8[vds] @m.xshifter.xsource.msky130_fd_pr__pfet_01v8[vdsat]
dc vstep 0 0.5001 0.05

* sink currents, input steps of 50 mv
let is_a = -1e6 * i(vsink_a)
let is_b = -1e6 * i(vsink_b)
let k = 0
while k < 11
  let value_a = is_a[k]
  let value_b = is_b[k]
  echo "is_a_$&k = $&value_a"
  echo "is_b_$&k = $&value_b"
  let k = k + 1
end

* shifter gain
let gain = (v(vg)[10] - v(vg)[0]) / (v(vin)[10] - v(vin)[0])
echo "shifter_gain = $&gain"

* pair overdrive at the bottom, from the model and from a square-root fit
* over 10 to 90% of the span, the window of the linearity rows
let vov = @m.xpair.xa1.msky130_fd_pr__nfet_01v8[vgs] - @m.xpair.xa1.msky130_fd_pr__nfet_01v8[vth]
let overdrive = 1000 * vov[0]
echo "overdrive_mv = $&overdrive"
let x = v(vin)[1,9]
let y = sqrt(is_a[1,9])
let mx = mean(x)
let my = mean(y)
let slope = mean((x - mx) * (y - my)) / mean((x - mx) * (x - mx))
let zero = mx - my / slope
let overdrive_fit = 1000 * (v(vin)[0] - zero)
echo "overdrive_fit_mv = $&overdrive_fit"
let residual = y - (my + slope * (x - mx))
let fit_error = 100 * vecmax(abs(residual)) / sqrt(is_a[10])
echo "sqrt_fit_error_pct = $&fit_error"

* headroom at the top of the span
let pair_margin = 1000 * (@m.xpair.xa1.msky130_fd_pr__nfet_01v8[vds][10] - @m.xpair.xa1.msky130_fd_pr__nfet_01v8[vdsat][10])
echo "pair_vds_margin_mv = $&pair_margin"
let pair_ov_margin = 1000 * (@m.xpair.xa1.msky130_fd_pr__nfet_01v8[vds][10] - vov[10])
echo "pair_vds_over_vov_mv = $&pair_ov_margin"
let source_vsd = 1000 * @m.xshifter.xsource.msky130_fd_pr__pfet_01v8[vds][10]
let source_margin = source_vsd - 1000 * @m.xshifter.xsource.msky130_fd_pr__pfet_01v8[vdsat][10]
echo "source_vsd_mv = $&source_vsd"
echo "source_vsd_margin_mv = $&source_margin"

* sink saturation margin
let sink_vdsat = 1000 * @m.xpair.xsink_a.msky130_fd_pr__nfet_01v8[vdsat][10]
echo "sink_vdsat_mv = $&sink_vdsat"

* matching and supply
let mismatch = 100 * (is_a[10] / is_b[10] - 1)
echo "sink_mismatch_pct = $&mismatch"
let bias = 1e6 * i(vsource)
let bias_bottom = bias[0]
let bias_top = bias[10]
echo "shifter_bias_bottom_ua = $&bias_bottom"
echo "shifter_bias_top_ua = $&bias_top"
let supply = -1e6 * i(vsupply)
let supply_bottom = supply[0]
let supply_top = supply[10]
echo "supply_bottom_ua = $&supply_bottom"
echo "supply_top_ua = $&supply_top"

* sink saturation, full scale with the sinks at 0.15 v and 0.1 v
let full_a = is_a[10]
set full_a = $&full_a
alter vsink_a dc = 0.15
alter vsink_b dc = 0.15
alter vstep dc = 0.5
op
let low = -1e6 * i(vsink_a)
let drop = 100 * (1 - low / $full_a)
echo "sink_drop_pct = $&drop"
alter vsink_a dc = 0.1
alter vsink_b dc = 0.1
op
let low = -1e6 * i(vsink_a)
let drop = 100 * (1 - low / $full_a)
echo "sink_drop_100_pct = $&drop"
.endc
.end
