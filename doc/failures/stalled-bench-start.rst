Stalled-core bench that never reached the timeout
=================================================

The first enable_stalled deck forced only the divider and the run latch, with en low, and left the core at the operating point that ngspice found. That point is the multivibrator's balanced one, which has no stable DC state, and on the fast range at a share of -0.3 it regenerated within about 100 ns at tt into a rising clock edge. The divider then ended fout's high time on that edge and run fell on the stop path, so the timeout was never exercised. Forcing drain_b high as well, on the fast range, moved the regeneration to a falling clock edge, but the core still ramped to its next rising edge in about 70 ns, because the pair conducts well below the span. The deck now also forces drain_b high and runs the stalled case on the slow range, where the next edge lies about 0.4 us away at tt and beyond the timeout at ss_cold (enable_stalled bench, extracted core, timeout_ns and run_fall_ns).
