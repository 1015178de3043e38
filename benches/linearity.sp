semitone-vfc linearity over 10 to 90% of the span on each range
.include $ROOT/benches/fixture.spice

* replica of one pair unit, biased from .control
vreplica_gate replica_gate 0 0
vreplica_drain replica_drain 0 0
xreplica replica_drain replica_gate 0 0 sky130_fd_pr__nfet_01v8 w=0.75 l=4 ad=0.22 as=0.22 pd=2.08 ps=2.08

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(xdut.vg) v(xdut.xcore.xpair_pdrain) v(replica_gate) @m.xreplica.msky130_fd_pr__nfet_01v8[vth]

* pair overdrive at the bottom of the span. The drawn core is extracted flat and its devices
* are renumbered, so a replica of one pair unit is biased at the shifter's output and the
* pair's drain level and its threshold read from there.
alterparam share = 0
reset
op
let gate = v(xdut.vg)
let drain = v(xdut.xcore.xpair_pdrain)
alter vreplica_gate dc = gate
alter vreplica_drain dc = drain
op
let pair_overdrive = v(replica_gate) - @m.xreplica.msky130_fd_pr__nfet_01v8[vth]
wrdata pair.data pair_overdrive

foreach point 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alterparam share = $point
  alterparam range_slow = 0
  reset
  tran 50p 350n
  wrdata fast_{$point}.data v(fout)
end

foreach point 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 1
  alterparam share = $point
  alterparam range_slow = 1
  reset
  tran 100p 3u
  wrdata slow_{$point}.data v(fout)
end
.endc
.end
