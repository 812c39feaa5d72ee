.subckt rapmix_top rf lo_p lo_n if_p if_n sense test rst_n test_en park_sel mux1 mux0 vdd vss

xmicro rf vb_cg out_p out_n vdd vss rapmix_micro
xquad out_p out_n lo_p lo_n vlo_cm gate_p gate_n x_p x_n vdd vss rapmix_quad
xtia x_p x_n if_p if_n vcm_ref ib_tia vdd vss rapmix_tia
xbias vb_cg vlo_cm vpark vcm_ref ib_tia ib_copy vdd vss rapmix_bias
xtest test rst_n test_en park_sel mux1 mux0 vpark gate_p gate_n if_p if_n ib_copy sense vdd vss rapmix_test

* wires between blocks, estimated at 0.1 fF/um of metal 2 to 4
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

* isolated well junctions, p-well on deep n-well at vdd
* fixed values because the kit's pw2dn diode stalls the transient. a drawn well
* keeps the diode model's value at the tt operating point less the 120 aF/um2
* area term that magic extracts
* m1 well 191.7 um2, 64.2 um: 69.5 fF less 23.0 fF
cwell_m1 rf vdd 47f
* quad wells 127.8 um2, 50.2 um each: 50.2 fF less 15.3 fF
cwell_qa out_p vdd 35f
cwell_qb out_n vdd 35f

.ends rapmix_top
