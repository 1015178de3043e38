semitone-vfc start-up from enable after the supply rises, lowest input, fast range
.include $ROOT/ip/vfc.spice
.include $ROOT/ip/vfc_shifter.spice
.include $ROOT/ip/vfc_output.spice

* the fixture's converter, with vdd ramped from 0 in 10 ns and en raised wait after the ramp
.param share=0 range_slow=0 ramp=10n wait=1u

vdd vdd 0 pwl(0 0 {ramp} {vdd})
vsource source 0 {vin_min + 0.5 * share}
rsource source vin 1k
ven en_source 0 pwl(0 0 {ramp + wait} 0 {ramp + wait + 1n} {vdd})
ren en_source en 50
vslow slow_source 0 {vdd * range_slow}
rslow slow_source slow 50
xdut vdd 0 vin en slow fout vfc
cload fout 0 100f

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(en)

* operating point with vdd at 0 and no initial condition, so the supply rises from off
tran 50p 1.61u
wrdata powerup.data v(fout) v(en)
.endc
.end
