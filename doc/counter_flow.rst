Counter flow
============

vfc_counter (rtl/vfc_counter.sv) is taken through the stock OpenROAD flow of the PDK on sky130hd
by one Tcl script, flow/run.tcl, which then times the routed counter in OpenSTA at the slow and the
fast corner. The script is the flow bench of signoff/vfc.toml, and `make flow` runs it by hand into
build/flow. Every run starts from an empty work folder (orfs/ under the folder it is given, or under
$SIGNOFF_DIR), and the flow's tools get their own HOME there.

Constraints
-----------

===== ========= ====================================================================================
Clock Period    Notes
===== ========= ====================================================================================
clk   20 ns     reference clock; start and gate_cycles arrive, and count and done leave, 4 ns after
                the mean clock arrival at the registers
fin   2.1 ns    the highest fout of any corner at any input up to vdd (423.6 MHz at ff_cold, overrange
                bench on the extracted core) with 10% added, rounded down
===== ========= ====================================================================================

clk and fin are asynchronous clock groups, because the gate reaches the fin domain through a
two-flop synchroniser and ready returns through another. fin_clear and fin_freeze reset the fin
flops from clk flops. They are released one clk cycle before the gate opens, when every fin flop
already holds its reset value on D, so their recovery and removal against fin are not timed.
rst_n is a false path, because its release is synchronised by reset_meta and reset_clk_n. Every
clock has 0.2 ns of setup and 0.05 ns of hold uncertainty, and every cell and net has a derate of
0.95 early and 1.05 late.

The port delays count from the mean clock arrival (at_mean_arrival of signoff), so the
constraints are read again once the clock tree is built, and the flow repairs timing only then.

Corners
-------

====== ================================= =========================================
Corner Liberty                           Use
====== ================================= =========================================
slow   sky130_fd_sc_hd__ss_100C_1v60     flow repair, setup and hold sign-off
fast   sky130_fd_sc_hd__ff_n40C_1v95     flow repair, setup and hold sign-off
====== ================================= =========================================

The flow repairs both corners at once (CORNERS = slow fast) with 0.1 ns of setup and hold margin.
Synthesis maps at typical. OpenSTA then loads one corner at a time with the routed netlist and the
flow's OpenRCX parasitics (6_final.v and 6_final.spef). The parasitics are extracted once, with
the platform's nominal rules, for both corners.

The adders are left to ABC, which maps them for the fin period (ABC_CLOCK_PERIOD_IN_PS follows
fin_period), rather than to the kit's chain of half adders. The fin side's upper count has no adder
at all. A carry from the prescaler lands four fin edges after the last one, so the bits that it
flips are registered ahead of it from upper in two stages over groups of four bits, and the carry
drives one gate into each bit. Of the fin flops only carry has an enable. upper takes the carry from
land, a copy that fin_freeze clears, and the prefix stages run on every fin edge, so no enable fans
out to the fin side.

Results
-------

The bench prints the following figures. The values are from one run of
``signoff sim signoff/vfc.toml flow`` on the counter as committed, with fin at 2.1 ns.

====================== ===================================================== ======
Figure                 Definition                                            Value
====================== ===================================================== ======
violations             routing DRC after the last iteration, plus nets that  0
                       break the antenna rule
setup_slack_slow_ns    worst setup slack at slow                             0.067
hold_slack_slow_ns     worst hold slack at slow                              0.206
setup_slack_fast_ns    worst setup slack at fast                             1.334
hold_slack_fast_ns     worst hold slack at fast                              0.093
====================== ===================================================== ======

The critical path runs from group_ones through one gate into flips, at slow, where a flop's
clock-to-output takes 0.9 ns of the 2.1 ns period. Synthesis gives 97 flops and 4629 um^2 of cells,
placed at 42% utilisation. One run takes about 2 min 40 s on two cores. GDS DRC and LVS of the
counter are not run.
