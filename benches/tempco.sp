semitone-vfc frequency against temperature at mid-scale on the fast range
.include $ROOT/benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(fout)

alterparam share = 0.5
reset
foreach temperature -40 27 125
  option temp = $temperature
  tran 20p 200n
  wrdata mid_{$temperature}.data v(fout)
end
.endc
.end
