rapmix test-mode prediction for mismatch samples, park and mux steps from stepped control sources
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

vrf rf_src 0 dc 0 sin(0 20m {rf_freq})

* test and rst_n held high as in steps 2 to 5 of the sequence
vtest test_src 0 {tm*vdd}
vrst rst_src 0 {tm*vdd}

* a_p, a_n, b_p, b_n from 0.2 us, 6.4 us each, with the sequencer's levels and 0.3 ns edges
* the controls start low as in the idle step, so the operating point is the one a tester gives
vten ten_src 0 pwl(0 0 0.2u 0 0.2003u {tm*vdd} 25.8u {tm*vdd})
vpsel psel_src 0 pwl(0 0 13u 0 13.0003u {tm*vdd} 25.8u {tm*vdd})
vmux1 mux1_src 0 pwl(0 0 6.6u 0 6.6003u {tm*vdd} 13u {tm*vdd} 13.0003u 0 19.4u 0 19.4003u {tm*vdd} 25.8u {tm*vdd})
vmux0 mux0_src 0 pwl(0 0 0.2u 0 0.2003u {tm*vdd} 6.6u {tm*vdd} 6.6003u 0 13u 0 13.0003u {tm*vdd} 19.4u {tm*vdd} 19.4003u 0 25.8u 0)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12

* 30 ns of settling and a 25 ns window, one if cycle. on the sign-off's forty samples and the
* nominal runs this reads within 0.018 dB of the 50 ns window after 50 ns
save v(rf) v(if_p) v(if_n)
tran 10p 55n 0 10p
wrdata cg.txt v(rf) v(if_p) v(if_n)

* test mode, lo at rest
alterparam lo_emf=0
alterparam rf_freq=1e6
alterparam tm=1
reset
save v(rf) v(sense) v(test_en) v(park_sel) v(mux1) v(mux0)
tran 20n 25.8u 0 20n
wrdata tm.txt v(rf) v(sense) v(test_en) v(park_sel) v(mux1) v(mux0)
.endc
.end
