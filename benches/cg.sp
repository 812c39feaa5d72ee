rapmix conversion gain, lo 2.40 ghz, rf 2.44 ghz at -30 dbm, and the parked 40 mhz gain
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

.param lo_emf=0.632 rf_freq=2.44g park=0

* -30 dbm available is 20 mv peak emf
vrf rf_src 0 dc 0 sin(0 20m {rf_freq})
vtest test_src 0 {park*vdd}
vrst rst_src 0 0
vten ten_src 0 {park*vdd}
vpsel psel_src 0 0
vmux1 mux1_src 0 0
vmux0 mux0_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rf) v(if_p) v(if_n)

tran 10p 100n 0 10p
wrdata cg.txt v(rf) v(if_p) v(if_n)

* quad parked in state a, lo at rest, rf at the if
alterparam lo_emf=0
alterparam rf_freq=40e6
alterparam park=1
reset
tran 0.1n 100n 0 0.1n
wrdata parked.txt v(rf) v(if_p) v(if_n)
.endc
.end
