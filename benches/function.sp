trial deck
.include $ROOT/ip/vfc.spice
vdd vdd 0 {vdd}
vin vin 0 {vin_min}
x1 vdd 0 vin vfc
.control
op
let good_points = v(x1.vg)
print good_points
.endc
.end
