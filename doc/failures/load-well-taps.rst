Load taps against the deep n-well ring
======================================

The first drawing overlapped the loads' n-well 0.3 um into the n-well ring around the drivers' deep n-wells, to make them one well, since nwell.7 otherwise asks for 4.5 um between an n-well and a deep n-well. That put each load's tap ring within 0.3 um of the deep n-well's tap ring and broke difftap.3, licon.2 and li.3. The loads' n-well now only abuts the ring, which keeps the two one well and leaves the taps 0.37 um apart (drc, drawn core).
