semitone-vfc with the gated counter in d_cosim, half scale on the fast range
.include $ROOT/benches/fixture.spice

* reference clock, reset and start, each through 50 ohm with 1 ns edges
vclk clk_source 0 pulse(0 {vdd} 10n 1n 1n 9n 20n)
rclk clk_source clk 50
vreset reset_source 0 pwl(0 0 50n 0 51n {vdd})
rreset reset_source rst_n 50
vstart start_source 0 pwl(0 0 100n 0 101n {vdd} 140n {vdd} 141n 0)
rstart start_source start 50

* counter in Icarus
abridge_in [clk rst_n start fout] [clk_d rst_n_d start_d fin_d] bridge_in
.model bridge_in adc_bridge in_low={0.5 * vdd} in_high={0.5 * vdd} rise_delay=10p fall_delay=10p
acounter [clk_d rst_n_d start_d fin_d] [done_d c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0] counter
.model counter d_cosim simulation="ivlng" delay=10p sim_args=["$ROOT/build/rtl/vfc_counter_cosim.vvp"]
abridge_out [done_d c15 c14 c13 c12 c11 c10 c9 c8 c7 c6 c5 c4 c3 c2 c1 c0]
+ [done count15 count14 count13 count12 count11 count10 count9 count8 count7 count6 count5 count4 count3 count2 count1 count0] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5 * vdd} t_rise=100p t_fall=100p

.control
set wr_singlescale
set wr_vecnames
save v(fout) v(clk) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7)
+ v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)

alterparam share = 0.5
reset
tran 50p 2.7u
wrdata cosim.data v(fout) v(clk) v(done) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6)
+ v(count7) v(count8) v(count9) v(count10) v(count11) v(count12) v(count13) v(count14) v(count15)
.endc
.end
