Load well bias
==============

The loads' well must sit about 0.35 V below vdd at ss_cold, where the loads take most of the 1.62 V supply, and close to vdd at 125 C, where the junctions leak and where any forward bias costs full scale at ss_hot. A share of one diode's voltage is not steep enough for that, and the first two forms of vfc_wellbias failed for it.

The one-device sweeps below were run before the design leaned on each device (plain ngspice decks with the kit's tt, ss and ff sections, nominal resistors, no row).

.. list-table::
   :header-rows: 1

   * - Device
     - -40 C
     - 27 C
     - 125 C
   * - pfet_01v8, L = 0.15 um, diode at 0.05 uA/um, vsg at ss
     - 0.79 V
     - 0.61 V
     - 0.36 V
   * - the same at 1 uA/um
     - 0.93 V
     - 0.79 V
     - 0.59 V
   * - p+ to n-well diode, 4 um2, at 12 uA
     - does not conduct below 0.9 V
     -
     -
   * - res_high_po_0p35, l = 10
     - 10.62 kohm
     - 10.91 kohm
     - 11.54 kohm
   * - res_generic_nd, w = 0.5, l = 20
     - 4.21 kohm
     - 4.64 kohm
     - 5.32 kohm

The kit's p+ to n-well junction has a saturation current of about 2e-17 A/um2, so a junction diode would need thousands of um2 to carry a divider's current near 0.6 V. The reference is therefore a pfet_01v8 diode of the loads' own length at low density, whose vsg falls about 2.5 mV/C and follows the loads from ss to ff.

Failures
--------

1. A divider of res_high_po across the reference. The divider's current falls as the reference's vsg falls, so the reference's own current rises four times from -40 to 125 C and its vsg flattens. The forward bias at 125 C stayed near 0.6 of that at -40 C whatever the widths and resistors (14 trials of the bias alone, reference widths of 10 to 200 um): 0.33 to 0.37 V at ss_cold left 0.21 to 0.25 V at ss and 125 C, over the 0.20 V limit. On the old extracted core, a bias of about 0.2 V at ss_hot took its full scale from 81.6 to 76.5 MHz (debug deck, the old extracted netlist with the loads' bulk on the bias).
2. The lower leg as res_iso_pw, whose resistance rises 1.8 times from -40 to 125 C against 1.09 times for res_high_po, so that the divider's share falls with temperature. The bias met both limits on paper, but the two p-well to deep n-well diodes of the kit's res_iso_pw card stop ngspice's transients of the whole converter with "Timestep too small" at 125 C (ss_hot, ff_hot and ff, 1.98 V, 125 C) and once at 27 C. The same resistor without its diodes runs. res_iso_pw also makes no noise in .noise.

Fix
---

A second pfet, four times the reference's width and on its gate, injects current from vdd into load_well. At its low vsd it carries about 1.8 times the reference's current. Its current grows as the reference's vsg falls, and the divider's output moves down by that current times its output resistance, so the bias falls steeply with temperature. The output resistance, with the mirror on the node, is 7.7 kohm at ss and -40 C and 2.9 kohm at ss and 125 C (a deck of the bias alone with a 1 uA step into load_well, nominal resistors), inside the 10 kohm of the plan with the high resistor corner's 10% added. The injection needs vsd, so it can never lift the well above vdd, and at a higher supply it injects more, so 1.98 V lowers the bias rather than raising it. Both legs are straight res_high_po.

.. list-table::
   :header-rows: 1

   * - Corner
     - ss_cold
     - ss, 1.98 V, -40 C
     - ss_hot
     - ff_hot
     - ff, 1.98 V, 125 C
   * - largest forward bias, running
     - 366 mV
     - 327 mV
     - 53 mV
     - 33 mV
     - 28 mV
   * - largest forward bias, en low
     - 364 mV
     - 325 mV
     - 52 mV
     - 32 mV
     - 26 mV

These are from the wells bench of signoff/behaviour.toml (``signoff sim signoff/behaviour.toml wells``) on the drawn core, extracted. The well's current is under 0.001 uA at every one of these corners, and so within the solver's noise.

A third failure was in the drawing. The upper leg's guard ring was tied to vss by a met2 riser that crossed load_well's met2 once the leg grew to 18 um, and LVS found load_well on vss. The ring is now tied sideways in met1 to the core's guard ring.
