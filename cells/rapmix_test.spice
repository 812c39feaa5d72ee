.subckt rapmix_test test rst_n test_en park_sel mux1 mux0 vpark gate_p gate_n if_p if_n ib_copy sense vdd vss

* weak pull-downs, about 3 uA at 1.8 V
xpdt test vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpdr rst_n vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* test buffer
xbt1 test test_b vdd vss rapmix_test_inv
xbt2 test_b tst vdd vss rapmix_test_inv

* park decode, both states never on together
xen1 tst test_en en_b vdd vss rapmix_test_nand2
xen2 en_b en vdd vss rapmix_test_inv
xps park_sel park_sel_b vdd vss rapmix_test_inv
xpa1 en park_sel_b park_a_b vdd vss rapmix_test_nand2
xpa2 park_a_b park_a vdd vss rapmix_test_inv
xpb1 en park_sel park_b_b vdd vss rapmix_test_nand2
xpb2 park_b_b park_b vdd vss rapmix_test_inv

* park switches, a: gate_p to vpark, gate_n to vss; b: the reverse
* 1 kohm or less against the 20 kohm gate bias
xsap gate_p park_a_b vpark vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsan gate_n park_a vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsbp gate_n park_b_b vpark vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsbn gate_p park_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* mux decode, 01 if_p, 10 if_n, 11 ib_copy
xm1 mux1 mux1_b vdd vss rapmix_test_inv
xm0 mux0 mux0_b vdd vss rapmix_test_inv
xsp1 tst mux1_b mux0 sel_p_b vdd vss rapmix_test_nand3
xsp2 sel_p_b sel_p vdd vss rapmix_test_inv
xsn1 tst mux1 mux0_b sel_n_b vdd vss rapmix_test_nand3
xsn2 sel_n_b sel_n vdd vss rapmix_test_inv
xsi1 tst mux1 mux0 sel_i_b vdd vss rapmix_test_nand3
xsi2 sel_i_b sel_i vdd vss rapmix_test_inv

* transmission gates to sense
* wide because the if common mode leaves little gate drive on either device
xtpn if_p sel_p sense vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtpp if_p sel_p_b sense vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xtnn if_n sel_n sense vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xtnp if_n sel_n_b sense vdd sky130_fd_pr__pfet_01v8 w=20 l=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74
xtin ib_copy sel_i sense vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtip ib_copy sel_i_b sense vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends rapmix_test

.subckt rapmix_test_inv a y vdd vss
xp y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn y a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends rapmix_test_inv

.subckt rapmix_test_nand2 a b y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a mid vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends rapmix_test_nand2

.subckt rapmix_test_nand3 a b c y vdd vss
xpa y a vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpb y b vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xpc y c vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xna y a mid1 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnb mid1 b mid2 vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xnc mid2 c vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends rapmix_test_nand3
