rapmix lo drive at the quad gates, lo at rest, the quad between its real neighbours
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

* the rig's lo sources carry no ac part, so give them one, 180 degrees apart
alter @vlop[acmag] = 1
alter @vlon[acmag] = 1
alter @vlon[acphase] = 180

save v(lo_p) v(lo_n) v(xdut.gate_p) v(xdut.gate_n)
ac lin 3 2.3g 2.5g
let lo_gate = db((v(xdut.gate_p) - v(xdut.gate_n)) / (v(lo_p) - v(lo_n)))
meas ac lo_gate_db find lo_gate at=2.4g
.endc
.end
