semitone-vfc a core stalled with fout high as en falls, slow range, clamped by the timeout
.include $ROOT/ip/vfc.spice
.include $ROOT/ip/vfc_shifter.spice
.include $ROOT/ip/vfc_output.spice

* the fixture's converter, with the input moving from share to share_after at move_at
.param share=1 share_after=1 move_at=1.5u enable_at=5n range_slow=0

vdd vdd 0 {vdd}
vsource source 0 pwl(0 {vin_min + 0.5 * share} {move_at} {vin_min + 0.5 * share}
+ {move_at + 10n} {vin_min + 0.5 * share_after})
rsource source vin 1k
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at + 1n} {vdd})
ren en_source en 50
vslow slow_source 0 {vdd * range_slow}
rslow slow_source slow 50
xdut vdd 0 vin en slow fout vfc
cload fout 0 100f

* An operating point with en low has already timed out, with run low and the divider reset. The
* state just after en fell on a core stalled with fout high is therefore forced while the
* operating point is found and released at the start of the transient: drain_b high, as after
* the clock edge that raised fout, the divider's slave high, its master low, the sampled en
* still high, run high and the timeout capacitor full. Without drain_b the core starts at its
* balanced point, whose regeneration can end the high time on a clock edge at once.
.ic v(xdut.drain_b)={vdd} v(xdut.xoutput.slave)={vdd} v(xdut.xoutput.master)=0
+ v(xdut.xoutput.sample)={vdd} v(xdut.xoutput.runb)=0 v(xdut.xoutput.timer)={vdd}

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(xdut.run) v(xdut.xoutput.expired)

* running at full scale, for the period; en rises after the forced state has cleared
reset
tran 20p 300n
wrdata running.data v(fout) v(xdut.run) v(xdut.xoutput.expired)

* below the span on the slow range with en low, then mid-scale once the timeout has passed. the
* core still ramps there at tt, about 0.4 us to its next clock edge.
alterparam share = -0.3
alterparam range_slow = 1
alterparam share_after = 0.5
alterparam enable_at = 1
reset
tran 100p 2.5u
wrdata stalled.data v(fout) v(xdut.run) v(xdut.xoutput.expired)
.endc
.end
