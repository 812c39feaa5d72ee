.subckt rapmix_quad out_p out_n lo_p lo_n vlo_cm gate_p gate_n x_p x_n vdd vss

* lo termination across the pins, 100 ohm
xrt lo_p lo_n vss sky130_fd_pr__res_high_po w=5.73 l=0.5

* lo coupling, top plate on the gate, 0.8 pF against about 80 fF of gate and wire
xcp gate_p lo_p sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xcn gate_n lo_n sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* gate bias, about 20 kohm, corner near 10 MHz
xrbp vlo_cm gate_p vss sky130_fd_pr__res_high_po w=0.69 l=40
xrbn vlo_cm gate_n vss sky130_fd_pr__res_high_po w=0.69 l=40

* pair a, isolated p-well tied to out_p
* lvt, 0.35 mA each at lo rest
xma1 x_p gate_p out_p out_p sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xma2 x_n gate_n out_p out_p sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* pair b, isolated p-well tied to out_n
xmb1 x_n gate_p out_n out_n sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9
xmb2 x_p gate_n out_n out_n sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 nf=8
+ ad=5.8 as=7.25 pd=42.32 ps=52.9

* well junction estimates, 8 x 12 um p-well on deep n-well each
* fixed values because the kit's pw2dn diode stalls the transient
cwa out_p vdd 38f
cwb out_n vdd 38f

.ends rapmix_quad
