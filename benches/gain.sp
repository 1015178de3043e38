semitone-vfc gain of each range between 10 and 90% of the span
.include $ROOT/benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(vdd)

* A fast range with fewer than five periods in its window runs at the slow range's rate,
* which a range switch on the wrong polarity gives, so it is run again as long as the slow
* range to give a ratio rather than no figure.
foreach point 0.1 0.9
  alterparam share = $point
  alterparam range_slow = 0
  reset
  tran 50p 400n
  let half = 0.5 * v(vdd)[0]
  let fifth_rise = 0
  meas tran fifth_rise when v(fout)=$&half rise=5
  if fifth_rise eq 0
    tran 100p 3u
  end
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
