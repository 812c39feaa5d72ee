rapmix bias-current copy at sense in test step 1, sense forced to 0.9 v through 1 kohm
.include ../cells/rapmix_micro.spice
.include ../cells/rapmix_quad.spice
.include ../cells/rapmix_tia.spice
.include ../cells/rapmix_bias_core.spice
.include ../cells/rapmix_bias_ref.spice
.include ../cells/rapmix_bias.spice
.include ../cells/rapmix_test.spice
.include ../cells/rapmix_top.spice

vsup vsup 0 {vdd}
rsup vsup vdd 0.1

* lo at rest, 50 ohm on each phase
rlop lo_p 0 50
rlon lo_n 0 50
cpadlp lo_p 0 100f
cpadln lo_n 0 100f

* rf at rest, 50 ohm source, board dc block, pad
rrf port 0 50
cblk port rf 100n
cpadrf rf 0 100f

* step 1: test high, rst_n released, test_en 0, park_sel 0, mux 11
vtest test_src 0 pwl(0 0 100n 0 101n {vdd})
vrst rst_src 0 pwl(0 0 100n 0 101n {vdd})
vten ten_src 0 0
vpsel psel_src 0 0
vmux1 mux1_src 0 pwl(0 0 100n 0 101n {vdd})
vmux0 mux0_src 0 pwl(0 0 100n 0 101n {vdd})
rtest test_src test 1k
rrst rst_src rst_n 1k
rten ten_src test_en 1k
rpsel psel_src park_sel 1k
rmux1 mux1_src mux1 1k
rmux0 mux0_src mux0 1k

* if load
rload if_p if_n 1k
cload if_p if_n 1p

* tester force on sense
vforce force 0 0.9
rforce force sense 1k
csense sense 0 10p

xdut rf lo_p lo_n if_p if_n sense test rst_n test_en park_sel mux1 mux0 vdd 0 rapmix_top

.control
set num_threads=1
save i(vforce) v(xdut.ib_copy)
tran 1n 2u 0 5n
meas tran i_copy avg i(vforce) from=1.5u to=2u
meas tran i_late avg i(vforce) from=1.9u to=2u
meas tran v_copy avg v(xdut.ib_copy) from=1.5u to=2u
* refuse a copy that has not settled
if abs(i_late - i_copy) > 50n
  echo "error: the copy current still moves in the window"
  quit 1
end
let ib_copy_ua = i_copy*1e6
echo "ib_copy_ua = $&ib_copy_ua"
echo "ib_copy_pin_v = $&v_copy"
.endc
.end
