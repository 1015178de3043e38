semitone-vfc linearity over 10 to 90% of the span on each range
.include $ROOT/benches/fixture.spice

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(xdut.vg)

* pair overdrive at the bottom of the span, from the pair device itself
alterparam share = 0
reset
op
let pair_overdrive = v(xdut.vg) - @m.xdut.xcore.xpair.xa1.msky130_fd_pr__nfet_01v8[vth]
wrdata pair.data pair_overdrive

foreach point 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alterparam share = $point
  alterparam range_slow = 0
  reset
  tran 50p 500n
  wrdata fast_{$point}.data v(fout)
end

foreach point 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alterparam share = $point
  alterparam range_slow = 1
  reset
  tran 100p 4u
  wrdata slow_{$point}.data v(fout)
end
.endc
.end
