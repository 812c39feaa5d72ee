.subckt rapmix_quad out_p out_n lo_p lo_n vlo_cm gate_p gate_n x_p x_n vdd vss

* lo termination across the pins, 100 ohm
xrt lo_p lo_n vss sky130_fd_pr__res_high_po w=5.73 l=0.52

* lo coupling, top plate on the gate, 1.6 pF against about 170 fF of gate and wire
xcp gate_p lo_p sky130_fd_pr__cap_mim_m3_1 w=28 l=28
xcn gate_n lo_n sky130_fd_pr__cap_mim_m3_1 w=28 l=28

* gate bias, about 20 kohm, corner near 5 MHz
xrbp vlo_cm gate_p vss sky130_fd_pr__res_high_po w=0.69 l=40
xrbn vlo_cm gate_n vss sky130_fd_pr__res_high_po w=0.69 l=40

* pair a, isolated p-well tied to out_p
* lvt, 0.35 mA each at lo rest, wide so a parked switch carries the whole branch at a low vds
xma1 x_p gate_p out_p out_p sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=13.2 as=13.2 pd=85.28 ps=85.28
xma2 x_n gate_n out_p out_p sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=13.2 as=13.2 pd=85.28 ps=85.28

* pair b, isolated p-well tied to out_n
xmb1 x_n gate_p out_n out_n sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=13.2 as=13.2 pd=85.28 ps=85.28
xmb2 x_p gate_n out_n out_n sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=16
+ ad=13.2 as=13.2 pd=85.28 ps=85.28

.ends rapmix_quad
