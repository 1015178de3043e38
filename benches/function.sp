semitone-vfc function at five inputs on each range
.include $ROOT/benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(fout)

foreach point 0 0.25 0.5 0.75 1
  alterparam share = $point
  alterparam range_slow = 0
  reset
  tran 50p 400n
  wrdata fast_{$point}.data v(fout)
end

foreach point 0 0.25 0.5 0.75 1
  alterparam share = $point
  alterparam range_slow = 1
  reset
  tran 100p 4u
  wrdata slow_{$point}.data v(fout)
end
.endc
.end
