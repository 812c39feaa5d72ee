.subckt rapmix_bias vb_cg vlo_cm vpark vcm_ref ib_tia ib_copy vdd vss
xcore ib_rep tia_gate ib_tia ib_copy vdd vss rapmix_bias_core
xref vb_cg vlo_cm vpark vcm_ref ib_rep tia_gate vdd vss rapmix_bias_ref
.ends rapmix_bias
