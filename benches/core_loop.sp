rapmix constant-gm core amplifier loop gain, loop broken across xcb at mirror_gate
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

* probe across the break resistor xcb, which the 0 V source shorts
vbreak xdut.xbias.xcore.mirror_gate xdut.xbias.xcore.amp_out dc 0 ac 0
iinject 0 xdut.xbias.xcore.mirror_gate dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(xdut.xbias.xcore.mirror_gate) v(xdut.xbias.xcore.amp_out) i(vbreak)

* voltage then current injection
alter @vbreak[acmag] = 1
ac dec 40 1 10g
alter @vbreak[acmag] = 0
alter @iinject[acmag] = 1
ac dec 40 1 10g

* 1/(1+t) = 1/(1+tv) + 1/(1+ti)
let tv = -ac1.v(xdut.xbias.xcore.amp_out)/ac1.v(xdut.xbias.xcore.mirror_gate)
let into = ac2.i(vbreak)
let ti = into/(1-into)
let t = (tv*ti-1)/(tv+ti+2)
wrdata loop_core.txt t
.endc
.end
