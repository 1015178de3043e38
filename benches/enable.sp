semitone-vfc en dropped at eight phases of fout, full scale on the fast range
.include $ROOT/ip/vfc.spice
.include $ROOT/ip/vfc_shifter.spice
.include $ROOT/ip/vfc_output.spice

* the fixture's converter, with en falling at disable_at and rising again 100 ns later
.param share=1 range_slow=0 enable_at=5n disable_at=1 off_time=100n

vdd vdd 0 {vdd}
vsource source 0 {vin_min + 0.5 * share}
rsource source vin 1k
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at + 1n} {vdd} {disable_at} {vdd} {disable_at + 1n} 0
+ {disable_at + off_time} 0 {disable_at + off_time + 1n} {vdd})
ren en_source en 50
vslow slow_source 0 pwl(0 0 1n 0 2n {vdd * range_slow})
rslow slow_source slow 50
xdut vdd 0 vin en slow fout vfc
cload fout 0 100f

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(en) v(xdut.run) v(vdd)

* running, for the period and the phase of fout
reset
tran 20p 200n
let half = v(vdd)[0] / 2
let first = -1
let fifth = -1
meas tran first when v(fout)=$&half rise=1 td=120n
meas tran fifth when v(fout)=$&half rise=5 td=120n
wrdata running.data v(fout) v(en) v(xdut.run)

* en crosses half the supply half a ns after disable_at. without a running fout no phase file
* is written, and the figures fail on the missing file.
if first > 120e-9 and fifth > first
  let step = (fifth - first) / 32
  set first = "$&first"
  set step = "$&step"
  foreach phase 0 1 2 3 4 5 6 7
    let fall = $first + $phase * $step - 0.5e-9
    alterparam disable_at = $&fall
    reset
    tran 20p 400n
    wrdata phase_{$phase}.data v(fout) v(en) v(xdut.run)
  end
end
.endc
.end
