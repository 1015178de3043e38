Frequency read from an oscillation that had died
================================================

At ff_cold the core stops at the bottom of the fast range after a few periods (see the note on the core stopping at ff_cold). The first frequency measurement took the last four periods that it found, wherever they lay, so the linearity and gain benches read a frequency from the periods before the core stopped and reported a figure, while the function bench, which also asks for a rail-to-rail swing in the second half of the run, counted the point as bad. The measurement now refuses an output whose last edge lies more than two periods before the end of the run, and the start-up measurement does the same, so a stopped core gives no figure rather than a wrong one (tests frequency-died and startup-died of tests/measure.test).
