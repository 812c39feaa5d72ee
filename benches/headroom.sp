rapmix operating point and headroom, lo at rest, under the lo and in park state a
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

.param lo_emf=0 park=0

vrf rf_src 0 dc 0
vtest test_src 0 {park*vdd}
vrst rst_src 0 0
vten ten_src 0 {park*vdd}
vpsel psel_src 0 0
vmux1 mux1_src 0 0
vmux0 mux0_src 0 0

.control
set num_threads=1
op

echo "rf_v = $&v(rf)"
echo "vb_cg_v = $&v(xdut.vb_cg)"
echo "vlo_cm_v = $&v(xdut.vlo_cm)"
echo "vcm_ref_v = $&v(xdut.vcm_ref)"
echo "vpark_v = $&v(xdut.vpark)"
echo "out_p_v = $&v(xdut.out_p)"
echo "out_n_v = $&v(xdut.out_n)"
echo "x_p_v = $&v(xdut.x_p)"
echo "if_p_v = $&v(if_p)"
let idd_ma = -1e3*i(vsup)
echo "idd_ma = $&idd_ma"

* vds less vdsat, nmos
foreach dev xmicro.xm1 xmicro.xm2 xmicro.xm3 xtia.xminput_p xtia.xmtail1 xtia.xmsink_p1 xtia.xmcmsense xtia.xmcmtail1 xbias.xcore.xos
  let margin = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[vdsat]
  let current = 1e3*@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8[id]
  echo "margin $dev = $&margin V at $&current mA"
end
foreach dev xquad.xma1 xquad.xma2 xquad.xmb1 xquad.xmb2
  let margin = @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[vdsat]
  let current = 1e3*@m.xdut.{$dev}.msky130_fd_pr__nfet_01v8_lvt[id]
  echo "margin $dev = $&margin V at $&current mA"
end

* vsd less vdsat, pmos
foreach dev xtia.xmsource_p xtia.xmload_p xtia.xmdrive_p
  let margin = abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[vdsat])
  let current = 1e3*abs(@m.xdut.{$dev}.msky130_fd_pr__pfet_01v8[id])
  echo "margin $dev = $&margin V at $&current mA"
end

* quad common source and m1, under the lo
alterparam lo_emf=0.632
reset
save v(rf) v(xdut.out_p) @m.xdut.xmicro.xm1.msky130_fd_pr__nfet_01v8[id]
tran 5p 60n 0 5p
meas tran rf_lo avg v(rf) from=30n to=60n
meas tran qcs_lo avg v(xdut.out_p) from=30n to=60n
meas tran m1_id_lo avg @m.xdut.xmicro.xm1.msky130_fd_pr__nfet_01v8[id] from=30n to=60n
let m1_vds_lo = qcs_lo - rf_lo
let m1_ma_lo = 1e3*m1_id_lo
echo "qcs_lo_v = $&qcs_lo"
echo "m1_vds_lo_v = $&m1_vds_lo"
echo "m1_id_lo_ma = $&m1_ma_lo"

* park state a, lo at rest
alterparam lo_emf=0
alterparam park=1
reset
op
let m1_vds_park = v(xdut.out_p) - v(rf)
let m1_ma_park = 1e3*@m.xdut.xmicro.xm1.msky130_fd_pr__nfet_01v8[id]
echo "qcs_park_v = $&v(xdut.out_p)"
echo "m1_vds_park_v = $&m1_vds_park"
echo "m1_id_park_ma = $&m1_ma_park"
echo "gate_p_park_v = $&v(xdut.gate_p)"
.endc
.end
