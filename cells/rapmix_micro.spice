.subckt rapmix_micro rf vb_cg out_p out_n vdd vss

* common gate, isolated p-well tied to rf
* l=0.25 so its current follows the quad common source less, 5 um fingers
xm1 out_p vb_cg rf rf sky130_fd_pr__nfet_01v8 w=200 l=0.25 nf=40
+ ad=29 as=30.45 pd=211.6 ps=222.18

* input diode, gm2 near gm1 and rin = 1/(gm1+gm2)
xm2 rf rf vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=19.8 as=19.8 pd=127.92 ps=127.92

* opposite phase, mirror of m2
xm3 out_n rf vss vss sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=24
+ ad=19.8 as=19.8 pd=127.92 ps=127.92

.ends rapmix_micro
