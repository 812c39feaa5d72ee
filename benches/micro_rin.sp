rapmix input stage, real part of the input impedance at rf, 100 mhz, lo at rest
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

vrf rf_src 0 dc 0 ac 1
vtest test_src 0 0
vrst rst_src 0 0
vten ten_src 0 0
vpsel psel_src 0 0
vmux1 mux1_src 0 0
vmux0 mux0_src 0 0

.control
set num_threads=1
save v(rf_src) v(port) v(rf)
ac lin 1 100meg 100meg

* current through the 50 ohm source resistor, less the pad capacitor of the rig
let omega = 2*pi*frequency
let irf = (v(rf_src) - v(port))/50 - j(omega*100f)*v(rf)
let zin = v(rf)/irf
let rin = real(zin)
let xin = imag(zin)
echo "rin_ohm = $&rin"
echo "xin_ohm = $&xin"
.endc
.end
