Load taps against the deep n-well ring
======================================

The first drawing overlapped the loads' n-well 0.3 um into the n-well ring around the drivers' deep n-wells, to make them one well, since nwell.7 otherwise asks for 4.5 um between an n-well and a deep n-well. That put each load's tap ring within 0.3 um of the deep n-well's tap ring and broke difftap.3, licon.2 and li.3. The loads' n-well now only abuts the ring, which keeps the two one well and leaves the taps 0.37 um apart (drc, drawn core).

The loads have since moved to an n-well of their own on load_well. It no longer touches the ring, and its edge is kept 4.5 um from the deep n-wells, as nwell.7 asks for wells of another potential, which would lengthen each drain wire by 4.1 um. The loads' drain strips are now contacted at their lower ends, next to the drivers, which takes 1.5 um of that back. The extraction puts 18.6 fF on drain_a and 21.2 fF on drain_b, against 18.2 and 20.9 fF with the loads on vdd (pex of signoff/core.toml), and 1.9 and 2.6 fF of it now lie between each drain and load_well rather than vdd.
