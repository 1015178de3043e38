Slow-range delay negative at the bottom of the span
===================================================

Delay samples taken as the half period less C times the swing over the mirror ratio times the measured pair current, as the earlier table of delays was, are negative on the slow range at the bottom of the span (-12 ns at 9.5 uA at tt) and rise with the current. Fitted with a + b / sqrt(Is), they give a negative regeneration time and leave up to 7.7% of the half period. The capacitor ramps without a step there. The sinks carry more than the mirror ratio gives, 13% at the bottom of the slow range at tt and up to 15% at ff_cold, and up to 8% less at the top of the fast range at ss_cold, where they end each ramp in triode, so the ramp was computed at the wrong current. The samples are now taken at the current that the sinks carried in each run, and the swing table is scaled by the model's current over the sinks' own, so that C times the swing over the model's current keeps the sinks' ramp time. The slow-range fit then leaves at most 0.65% of the half period at the five corners.

The figures come from the model bench at each corner on the extracted core, with the tt samples also recomputed the earlier way from the same core runs.
