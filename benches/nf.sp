rapmix dsb noise figure estimate, .noise with the quad parked, cg and parked gain from transients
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

vrf rf_src 0 dc 0 sin(0 20m {rf_freq}) ac 1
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
save v(rf_src) v(rf) v(if_p) v(if_n)

tran 10p 100n 0 10p
wrdata cg.txt v(rf_src) v(rf) v(if_p) v(if_n)

* parked in state a, lo at rest
alterparam lo_emf=0
alterparam rf_freq=40e6
alterparam park=1
reset
tran 0.1n 100n 0 0.1n
wrdata parked.txt v(rf_src) v(rf) v(if_p) v(if_n)

noise v(if_p,if_n) vrf dec 20 1meg 1g
setplot previous
wrdata noise.txt onoise_spectrum inoise_spectrum
.endc
.end
