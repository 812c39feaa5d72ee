rapmix test-mode prediction, 1 mhz tone in both park states, against the rf conversion gain
.include ../cells/rapmix_micro.spice
.include ../cells/rapmix_quad.spice
.include ../cells/rapmix_tia.spice
.include ../cells/rapmix_bias_core.spice
.include ../cells/rapmix_bias_ref.spice
.include ../cells/rapmix_bias.spice
.include ../cells/rapmix_test.spice
.include ../cells/rapmix_top.spice
.include rig.spice

vsup vsup 0 {vdd}
rsup vsup vdd 0.1

.param lo_emf=0.632 rf_freq=2.44g tm=0
.csparam supply={vdd}

vrf rf_src 0 dc 0 sin(0 20m {rf_freq})

* tester pins, test and rst_n through the rig's 1 kohm, tck 10 mhz with 1 ns edges
vtest test_src 0 pwl(0 0 1n {tm*vdd})
vrst rst_src 0 pwl(0 0 0.3u 0 0.301u {tm*vdd})
vtck tck_src 0 pulse(0 {tm*vdd} 50n 1n 1n 49n 100n)
rtck tck_src tck 1k
ctck tck 0 5f
rdone done_src done 1k
cdone done 0 10p

* sequencer, verilator through d_cosim
* input buffers of 0.2 ns and output stages with 0.3 ns edges behind the rig's 1 kohm
.model seq_cosim d_cosim simulation="$ROOT/build/cosim/rapmix_seq_cosim.so"
.model seq_in adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=0.2n fall_delay=0.2n
.model seq_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.3n t_fall=0.3n
ain [test rst_n tck] [d_test d_rst_n d_tck] seq_in
aseq [d_test d_rst_n d_tck] [d_done d_mux1 d_mux0 d_park_sel d_test_en] seq_cosim
aout [d_done d_mux1 d_mux0 d_park_sel d_test_en] [done_src mux1_src mux0_src psel_src ten_src] seq_out

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

save v(rf) v(if_p) v(if_n)
tran 10p 100n 0 10p
wrdata cg.txt v(rf) v(if_p) v(if_n)

* test mode, lo at rest
alterparam lo_emf=0
alterparam rf_freq=1e6
alterparam tm=1
reset
save v(rf) v(sense) v(test_en) v(park_sel) v(mux1) v(mux0) v(done) v(xdut.gate_p) v(xdut.gate_n) v(xdut.vpark) i(vsup)
tran 20n 39u 0 20n
wrdata tm.txt v(rf) v(sense) v(test_en) v(park_sel) v(mux1) v(mux0)

* park levels and supply current, dr11
meas tran gate_p_a avg v(xdut.gate_p) from=15u to=25u
meas tran gate_n_a avg v(xdut.gate_n) from=15u to=25u
meas tran gate_p_b avg v(xdut.gate_p) from=28u to=38u
meas tran gate_n_b avg v(xdut.gate_n) from=28u to=38u
meas tran vpark_a avg v(xdut.vpark) from=15u to=25u
meas tran vpark_b avg v(xdut.vpark) from=28u to=38u
meas tran idd_a avg i(vsup) from=15u to=25u
meas tran idd_b avg i(vsup) from=28u to=38u
* each park state printed under one name, so every value is judged
let idd_park_a_ma = -idd_a*1e3
let idd_park_b_ma = -idd_b*1e3
let drop_a = vpark_a - gate_p_a
let drop_b = vpark_b - gate_n_b
echo "park_high_drop_v = $&drop_a"
echo "park_high_drop_v = $&drop_b"
echo "park_low_v = $&gate_n_a"
echo "park_low_v = $&gate_p_b"
echo "idd_park_ma = $&idd_park_a_ma"
echo "idd_park_ma = $&idd_park_b_ma"
echo "vpark_v = $&vpark_a"
meas tran done_v avg v(done) from=38.8u to=39u
echo "done_v = $&done_v"
let done_ratio = done_v/supply
echo "done_ratio = $&done_ratio"
.endc
.end
