# two corners for the tests of scripts/crossings.tcl
name = "crossings_case"
kind = "models"
kit = "sky130"

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 1.62
temp = -40

[models]
no_liberty = "test case"

[[corner]]
process = "ff"
name = "fast_hot"
vdd = 1.98
temp = 125
