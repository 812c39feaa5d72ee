rapmix supply current, lo and rf applied, test mode off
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

vrf rf_src 0 dc 0 sin(0 20m 2.44g)
vtest test_src 0 0
vrst rst_src 0 0
vten ten_src 0 0
vpsel psel_src 0 0
vmux1 mux1_src 0 0
vmux0 mux0_src 0 0

.control
set num_threads=1
save i(vsup)
tran 10p 30n 0 10p
meas tran idd_avg avg i(vsup) from=10n to=30n
if idd_avg = 0
  echo "error: idd average not measured"
  quit 1
end
let idd_ma = -idd_avg*1e3
echo "idd_ma = $&idd_ma"
.endc
.end
