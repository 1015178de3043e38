* converter in its application: input through 1 kohm, en and slow through 50 ohm with 1 ns
* edges, 100 fF load
.include $ROOT/ip/vfc.spice
.include $ROOT/ip/vfc_shifter.spice
.include $ROOT/ip/vfc_output.spice

.param share=0 range_slow=0 enable_at=5n

vdd vdd 0 {vdd}
vsource source 0 {vin_min + 0.5 * share}
rsource source vin 1k
ven en_source 0 pwl(0 0 {enable_at} 0 {enable_at + 1n} {vdd})
ren en_source en 50
vslow slow_source 0 pwl(0 0 1n 0 2n {vdd * range_slow})
rslow slow_source slow 50
xdut vdd 0 vin en slow fout vfc
cload fout 0 100f
