* rapmix_micro, extracted by Magic
.subckt rapmix_micro rf vb_cg out_p out_n vdd vss
X0 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X1 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X2 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X3 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X4 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X5 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X6 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X7 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X8 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X9 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X10 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X11 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X12 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X13 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X14 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X15 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X16 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X17 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X18 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X19 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X20 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X21 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X22 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X23 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X24 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X25 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X26 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X27 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X28 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X29 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X30 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X31 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X32 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X33 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X34 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X35 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X36 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X37 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X38 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X39 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 ad=0.725 pd=5.29 as=0.725 ps=5.29 w=5 l=0.25
X40 rf rf vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X41 rf rf vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X42 out_n rf vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
X43 out_n rf vss vss sky130_fd_pr__nfet_01v8 ad=0.825 pd=5.33 as=0.825 ps=5.33 w=5 l=0.15
Cw0 out_n out_p 1.452e-17
Cw1 out_n rf 5.57914e-15
Cw2 out_n vdd 6.83e-18
Cw3 out_n vss 2.8141e-14
Cw4 out_p rf 3.94797e-14
Cw5 out_p vb_cg 6.79852e-15
Cw6 out_p vdd 5.1771e-16
Cw7 out_p vss 3.9553e-16
Cw8 rf vb_cg 1.41356e-14
Cw9 rf vdd 2.66134e-1.4
Cw10 rf vss 4.18041e-14
Cw11 vb_cg vdd 1.30739e-15
Cw12 vb_cg vss 6.8146e-16
Cw13 vdd vss 3.83956e-14
.ends rapmix_micro
