rapmix two-tone iip3, -30 dbm tones at 2.440 and 2.450 ghz, lo 2.40 ghz, and 3 db lower for the slopes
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

.param lo_emf=0.632 rf_emf=20m

* two -30 dbm tones in series
vrf1 rf_src rf_mid dc 0 sin(0 {rf_emf} 2.44g)
vrf2 rf_mid 0 dc 0 sin(0 {rf_emf} 2.45g)
vtest test_src 0 0
vrst rst_src 0 0
vten ten_src 0 0
vpsel psel_src 0 0
vmux1 mux1_src 0 0
vmux0 mux0_src 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(rf) v(if_p) v(if_n)
tran 5p 150n 0 5p
wrdata iip3.txt v(rf) v(if_p) v(if_n)

* -33 dbm tones, 20 mV times 10^(-3/20)
alterparam rf_emf=14.15891m
reset
tran 5p 150n 0 5p
wrdata iip3_backoff.txt v(rf) v(if_p) v(if_n)
.endc
.end
