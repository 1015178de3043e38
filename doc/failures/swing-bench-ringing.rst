Swing bench took a decaying ringing for an oscillation
======================================================

The first version of the swing bench with the regeneration aid took its figures from the third to the eighth rising crossing of v(drain_a) - v(drain_b). At ff_hot it reported every current from 4 to 40 uA as running, while the whole converter with the same multivibrator stopped at every input on the fast range (linearity bench, schematic). A debug run of the converter at ff_hot and half scale showed why: en releases the clamp with the drains 0.2 V apart, the core rings for about 30 ns with a falling amplitude, and then settles with both drains at 1.173 V and both sources at 0.790 V. Eight crossings fit inside that ringing.

The bench now takes its figures from the twelfth to the seventeenth rising crossing of a run of 24 estimated periods, and counts a point as stopped when the drain swing over that window is under 20 mV. Its results then agree with the converter at every corner that was compared (bench swing against bench function and bench linearity, schematic).
