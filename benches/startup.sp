rapmix power-up from the zero-current state, bias start and if amplifier common mode
.include ../cells/rapmix_micro.spice
.include ../cells/rapmix_quad.spice
.include ../cells/rapmix_tia.spice
.include ../cells/rapmix_bias_core.spice
.include ../cells/rapmix_bias_ref.spice
.include ../cells/rapmix_bias.spice
.include ../cells/rapmix_test.spice
.include ../cells/rapmix_top.spice
.include rig.spice

* 1 us supply ramp, lo and rf at rest so the step can grow
vsup vsup 0 pwl(0 0 1u {vdd})
rsup vsup vdd 0.1

.param lo_emf=0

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
save v(xdut.xbias.xcore.core_source) v(if_p) v(if_n) v(xdut.vcm_ref)

* application coupling, every node from 0 V
alterparam cblock=100p
reset
tran 2n 20u 0 5n uic
let i_core = v(xdut.xbias.xcore.core_source)
let vcm_if = (v(if_p)+v(if_n))/2
let vcm_ref = v(xdut.vcm_ref)
wrdata startup.txt i_core vcm_if vcm_ref

* tester coupling, for the tester's wait
alterparam cblock=100n
reset
tran 4n 40u 0 10n uic
let vcm_if = (v(if_p)+v(if_n))/2
let vcm_ref = v(xdut.vcm_ref)
wrdata startup_tester.txt vcm_if vcm_ref
.endc
.end
