semitone-vfc gain of each range between 10 and 90% of the span
.include $ROOT/benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(fout)

foreach point 0.1 0.9
  alterparam share = $point
  alterparam range_slow = 0
  reset
  tran 50p 500n
  wrdata fast_{$point}.data v(fout)
end

foreach point 0.1 0.9
  alterparam share = $point
  alterparam range_slow = 1
  reset
  tran 100p 3u
  wrdata slow_{$point}.data v(fout)
end
.endc
.end
