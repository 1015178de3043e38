semitone-vfc full scale on the fast range
.include $ROOT/benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(fout) i(vdd)

alterparam share = 1
reset
tran 20p 200n
wrdata fast_1.data v(fout) i(vdd)
.endc
.end
