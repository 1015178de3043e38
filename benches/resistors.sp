poly and well resistors of the kit, resistance and noise against temperature

* klu breaks .noise, so the sparse solver is asked for by name
.option sparse

* resistance, 1 v across each
vhigh_po high_po_top 0 1
xhigh_po high_po_top 0 0 sky130_fd_pr__res_high_po_0p35 l=350
vxhigh_po xhigh_po_top 0 1
xxhigh_po xhigh_po_top 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=150
viso_pw iso_pw_top 0 1
xiso_pw iso_pw_top 0 iso_pw_top sky130_fd_pr__res_iso_pw w=2.65 l=13

* noise, each resistor alone on a node fed by an ac current
ihigh_po_probe 0 high_po_node dc 0 ac 1
xhigh_po_noise high_po_node 0 0 sky130_fd_pr__res_high_po_0p35 l=350
ixhigh_po_probe 0 xhigh_po_node dc 0 ac 1
xxhigh_po_noise xhigh_po_node 0 0 sky130_fd_pr__res_xhigh_po_0p35 l=150
iiso_pw_probe 0 iso_pw_node dc 0 ac 1
viso_pw_well iso_pw_well 0 1
xiso_pw_noise iso_pw_node 0 iso_pw_well sky130_fd_pr__res_iso_pw w=2.65 l=13

.control
set num_threads=1

foreach name high_po xhigh_po iso_pw
  unset kohm_cold kohm_room kohm_hot
  foreach case 1 2 3
    if $case = 1
      set label = cold
      set kelvin = 233.15
      option temp = -40
    end
    if $case = 2
      set label = room
      set kelvin = 300.15
      option temp = 27
    end
    if $case = 3
      set label = hot
      set kelvin = 398.15
      option temp = 125
    end

    * resistance with 1 v across
    op
    let kohm = -1e-3 / i(v{$name})
    echo "{$name}_kohm_$label = $&kohm"
    set kohm_$label = "$&kohm"

    * noise density at 10 khz against the thermal noise of the small-signal resistance
    ac lin 1 10k 10k
    let resistance = abs(v({$name}_node))
    set resistance = "$&resistance"
    noise v({$name}_node) i{$name}_probe lin 1 10k 10k
    let density = 1e9 * onoise_spectrum
    let thermal = 1e9 * sqrt(4 * 1.380649e-23 * $kelvin * $resistance)
    let noise_ratio = density / thermal
    echo "{$name}_noise_nv_$label = $&density"
    echo "{$name}_thermal_nv_$label = $&thermal"
    echo "{$name}_noise_ratio_$label = $&noise_ratio"
  end

  * resistance against room temperature
  let ratio_cold = $kohm_cold / $kohm_room
  let ratio_hot = $kohm_hot / $kohm_room
  echo "{$name}_ratio_cold = $&ratio_cold"
  echo "{$name}_ratio_hot = $&ratio_hot"
end
.endc
.end
