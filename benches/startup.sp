semitone-vfc start-up from enable at the lowest input on the fast range
.include $ROOT/benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(en) v(xdut.run) i(vdd)

* en rises once the bias has settled from the operating point, in which the timeout has
* already run out with en low, so the core starts clamped
alterparam share = 0
alterparam enable_at = 20n
reset
tran 50p 600n
wrdata startup.data v(fout) v(en) v(xdut.run) i(vdd)
.endc
.end
