rapmix operating point and headroom, lo at rest, test mode off
.include ../cells/rapmix_micro.spice
.include ../cells/rapmix_quad.spice
.include ../cells/rapmix_tia.spice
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
op

echo "rf_v = $&v(rf)"
echo "vb_cg_v = $&v(xdut.vb_cg)"
echo "vlo_cm_v = $&v(xdut.vlo_cm)"
echo "vcm_ref_v = $&v(xdut.vcm_ref)"
echo "out_p_v = $&v(xdut.out_p)"
echo "out_n_v = $&v(xdut.out_n)"
echo "x_p_v = $&v(xdut.x_p)"
echo "if_p_v = $&v(if_p)"
let idd_ma = -1e3*i(vsup)
echo "idd_ma = $&idd_ma"

* vds less vdsat, nmos
foreach dev xmicro.xm1 xmicro.xm2 xmicro.xm3 xtia.xminput_p xtia.xmtail1 xtia.xmsink_p1 xtia.xmcmsense xtia.xmcmtail1 xbias.xos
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
.endc
.end
