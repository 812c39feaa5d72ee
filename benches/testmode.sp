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

* a_p, a_n, b_p, b_n, 10 us each, changing 0.2 us after each measuring window
vrf rf_src 0 dc 0 sin(0 20m {rf_freq})
vtest test_src 0 pwl(0 0 1n {tm*vdd})
vrst rst_src 0 0
vten ten_src 0 pwl(0 0 1n {tm*vdd})
vpsel psel_src 0 pwl(0 0 20.2u 0 20.201u {tm*vdd})
vmux1 mux1_src 0 pwl(0 0 10.2u 0 10.201u {tm*vdd} 20.2u {tm*vdd} 20.201u 0 30.2u 0 30.201u {tm*vdd})
vmux0 mux0_src 0 pwl(0 0 1n {tm*vdd} 10.2u {tm*vdd} 10.201u 0 20.2u 0 20.201u {tm*vdd} 30.2u {tm*vdd} 30.201u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

save v(rf) v(if_p) v(if_n)
tran 5p 100n 0 5p
wrdata cg.txt v(rf) v(if_p) v(if_n)

* test mode, lo at rest
alterparam lo_emf=0
alterparam rf_freq=1e6
alterparam tm=1
reset
save v(rf) v(sense) v(xdut.gate_p) v(xdut.gate_n) v(xdut.vpark) i(vsup)
tran 5n 40.2u 0 5n
wrdata tm.txt v(rf) v(sense)

* park levels and supply current, dr11
meas tran gate_p_a avg v(xdut.gate_p) from=2u to=10u
meas tran gate_n_a avg v(xdut.gate_n) from=2u to=10u
meas tran gate_p_b avg v(xdut.gate_p) from=22u to=30u
meas tran gate_n_b avg v(xdut.gate_n) from=22u to=30u
meas tran vpark_a avg v(xdut.vpark) from=2u to=10u
meas tran vpark_b avg v(xdut.vpark) from=22u to=30u
meas tran idd_a avg i(vsup) from=2u to=10u
meas tran idd_b avg i(vsup) from=22u to=30u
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
.endc
.end
