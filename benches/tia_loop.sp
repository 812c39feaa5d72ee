rapmix if amplifier loop gain in the mixer, differential and common mode, middlebrook double injection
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

* probes across the amplifier's 15 ohm output isolation resistors
* the 0 V sources short those resistors, which reads about 0.7 degree more margin than an exact series break
vbreak_p if_p xdut.xtia.out_p dc 0 ac 0
vbreak_n if_n xdut.xtia.out_n dc 0 ac 0
iinject_p 0 if_p dc 0 ac 0
iinject_n 0 if_n dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
set numdgt=12
save v(if_p) v(if_n) v(xdut.xtia.out_p) v(xdut.xtia.out_n) i(vbreak_p) i(vbreak_n)

* differential, voltage then current injection
alter @vbreak_p[acmag] = 0.5
alter @vbreak_n[acmag] = -0.5
ac dec 20 1k 10g
alter @vbreak_p[acmag] = 0
alter @vbreak_n[acmag] = 0
alter @iinject_p[acmag] = 0.5
alter @iinject_n[acmag] = -0.5
ac dec 20 1k 10g

* common mode
alter @iinject_p[acmag] = 0
alter @iinject_n[acmag] = 0
alter @vbreak_p[acmag] = 0.5
alter @vbreak_n[acmag] = 0.5
ac dec 20 1k 10g
alter @vbreak_p[acmag] = 0
alter @vbreak_n[acmag] = 0
alter @iinject_p[acmag] = 0.5
alter @iinject_n[acmag] = 0.5
ac dec 20 1k 10g

* 1/(1+t) = 1/(1+tv) + 1/(1+ti)
let tv_dm = -(ac1.v(xdut.xtia.out_p)-ac1.v(xdut.xtia.out_n))/(ac1.v(if_p)-ac1.v(if_n))
let into_dm = ac2.i(vbreak_p)-ac2.i(vbreak_n)
let ti_dm = into_dm/(1-into_dm)
let t_dm = (tv_dm*ti_dm-1)/(tv_dm+ti_dm+2)
let tv_cm = -(ac3.v(xdut.xtia.out_p)+ac3.v(xdut.xtia.out_n))/(ac3.v(if_p)+ac3.v(if_n))
let into_cm = ac4.i(vbreak_p)+ac4.i(vbreak_n)
let ti_cm = into_cm/(1-into_cm)
let t_cm = (tv_cm*ti_cm-1)/(tv_cm+ti_cm+2)
wrdata loop_dm.txt t_dm
wrdata loop_cm.txt t_cm
.endc
.end
