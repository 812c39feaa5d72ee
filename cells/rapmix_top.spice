.subckt rapmix_top rf lo_p lo_n if_p if_n sense test rst_n test_en park_sel mux1 mux0 vdd vss

xmicro rf vb_cg out_p out_n vdd vss rapmix_micro
xquad out_p out_n lo_p lo_n vlo_cm gate_p gate_n x_p x_n vdd vss rapmix_quad
xtia x_p x_n if_p if_n vcm_ref ib_tia vdd vss rapmix_tia
xbias vb_cg vlo_cm vcm_ref ib_tia ib_copy vdd vss rapmix_bias
xtest test rst_n test_en park_sel mux1 mux0 gate_p gate_n if_p if_n ib_copy sense vdd vss rapmix_test

* wire load estimates, 0.1 fF/um of metal 2 to 4
cwrf rf vss 15f
cwop out_p vss 10f
cwon out_n vss 10f
cwgp gate_p vss 15f
cwgn gate_n vss 15f
cwxp x_p vss 25f
cwxn x_n vss 25f
cwip if_p vss 40f
cwin if_n vss 40f
cwsn sense vss 30f

.ends rapmix_top
