* block, extracted by Magic
.subckt block in out lo top vdd vss
X0 out in src src sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X1 in bias vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33
+ w=5 l=0.15
X2 top lo sky130_fd_pr__cap_mim_m3_1 l=20 w=20
X3 src vss vss sky130_fd_pr__res_high_po_0p69 l=10
X4 out bias vdd vdd sky130_fd_pr__pfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Cw0 in out 2e-15
Cw1 out in 1.5f
Cw2 src vdd 3e-14
Cw3 src vss 4e-15
Cw4 top lo 7e-14
Cw5 lo vss 2e-14
Cw6 top vss 5e-15
Cw7 vdd vss 5e-14
Cw8 in vdd 3e-15
Cw9 out top 5e-16
Cw10 bias vdd 2.5e-16
.ends block
