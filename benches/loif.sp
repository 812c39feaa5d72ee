rapmix lo-to-if rejection, lo at 2.40 ghz, rf source at rest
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

.param lo_emf=0.632

vrf rf_src 0 dc 0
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
* 10 ns of settling and a 25 ns window, within 0.004 dB of the 50 ns window on the sign-off's ten samples
save v(lo_p) v(lo_n) v(if_p) v(if_n)
tran 10p 35n 0 10p
wrdata loif.txt v(lo_p) v(lo_n) v(if_p) v(if_n)
.endc
.end
