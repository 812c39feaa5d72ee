* rapmix_quad, extracted by Magic
.subckt rapmix_quad out_p out_n lo_p lo_n vlo_cm gate_p gate_n x_p x_n vdd vss
X0 x_p gate_p out_p out_p sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 x_n gate_n out_p out_p sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X2 x_n gate_p out_n out_n sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X3 x_p gate_n out_n out_n sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X4 x_p gate_p out_p out_p sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X5 x_n gate_n out_p out_p sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X6 x_n gate_p out_n out_n sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X7 x_p gate_n out_n out_n sky130_fd_pr__nfet_01v8_lvt ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X8 gate_p lo_p sky130_fd_pr__cap_mim_m3_1 l=28 w=28
X9 gate_n lo_n sky130_fd_pr__cap_mim_m3_1 l=28 w=28
Cw0 gate_n out_n 3.88165e-15
Cw1 gate_p out_p 4.01665e-15
Cw2 out_n vdd 1.76254e-14
Cw3 out_n x_n 1.64498e-14
Cw4 out_p vdd 1.76254e-14
Cw5 out_p x_p 1.64498e-14
Cw6 vdd vss 5.43781e-14
.ends rapmix_quad
