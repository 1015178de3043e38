met3 area at the load_well via stacks
=====================================

load_well changes from met2 to met4 at two points, beside the decoupling column and at the top of the loads' rings, where it meets its met4 riser. The first drawing stacked via2 and via3 there with nothing in met3 but the two vias' own pads, which lie under the least met3 area of 0.24 um2. Both decks reported met3.6 at the two stacks (drc, drawn core). Each stack now carries a 0.4 by 0.7 um piece of met3.
