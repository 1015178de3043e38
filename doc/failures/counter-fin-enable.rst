Counter misses its fin period at the slow corner
================================================

Once fin was constrained at 2.1 ns for the highest rate above the span (423.6 MHz at ff_cold), the flow bench (``signoff sim signoff/vfc.toml flow``) ended with -0.576 ns of setup slack at slow. The worst path ran from active through the fin side's enable (gate_fin or active), which a buffer spread over the multiplexers in front of about fifty flops, into flips. The flop's clock-to-output alone took 0.87 ns of the period.

Only carry keeps the enable now. The prescaler counts on gate_fin, the prefix stages follow upper on every fin edge, where they hold their reset values while upper is zero, and upper takes its carry from land, a copy of carry that fin_freeze clears, so that nothing the timeout reads moves after the freeze. The counter bench and the reset test pass, the planted early_done fault still reads four short in two cases, and the same flow ended with 0.067 ns of setup slack at slow.
