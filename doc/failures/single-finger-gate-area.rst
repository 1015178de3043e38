Lone gate contact under the least metal 1 area
==============================================

The generator gives a single-finger transistor of L = 0.15 um a gate contact at each end, each with a metal 1 pad of 0.29 by 0.23 um. The enable clamp and the capacitor short used only the top contact, and the bottom pad alone broke met1.6 (0.083 um2) in both the kit's KLayout deck and Magic's full rules. Every gate bar is now drawn at least 0.4 um long, the unused ones included, which clears the rule (drc, drawn core).
