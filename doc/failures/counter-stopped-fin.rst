Counter short when fin stops after the gate
===========================================

The counter bench (``signoff sim signoff/vfc.toml counter``, vfc_counter in Icarus with the first typical values of vfc_model) missed 10 of its 106 cases, every one with en falling half a fin period after the gate closed. The count came out one or two short of the fin edges inside the gate (15 for 17, 4 for 6, 23 for 25). A fin edge is counted only once the gate has passed the two-flop synchroniser, two fin edges after that edge sampled the gate. A fin that stops within two edges of the gate's end therefore leaves up to two gated edges in the synchroniser, and the timeout returned only what had been counted. en falling in the middle of a gate loses the same edges.

The reference domain now carries the synchroniser's two stages across with a synchroniser of its own, and when the timeout freezes the fin side it adds the stages that still hold the gate to the count. A fin that stops is static, so the stages read are those it stopped with. The same bench then gave no miss in 106 cases. A fin that is slower than the gate but still running can move a stage between the read and the freeze, and its count remains the edges seen, within one.
